# Case table: each key of valid.toml set to one value, and what load() must say.
# [[range]]: the physical range of every key, both ends, each end and just past it. Held against a copy of the
# locked limits widened by the test to the physical range, so that only the range decides.
# [[aim]]: every aim at its locked limit (accepted) and just past it (refused), against the locked limits.
# verdict: "accepted", "out of range" or "looser", a text that the error must hold.

[[range]]
key = "aims.vref"
cases = [["0.0999 V", "out of range"], ["0.1 V", "accepted"], ["1.2 V", "accepted"], ["1.201 V", "out of range"]]
[[range]]
key = "aims.sigma_vref"
cases = [["0 %", "out of range"], ["0.001 %", "accepted"], ["5 %", "accepted"], ["5.001 %", "out of range"]]
[[range]]
key = "aims.iq"
cases = [["0 uA", "out of range"], ["1 nA", "accepted"], ["100 uA", "accepted"], ["100.001 uA", "out of range"]]
[[range]]
key = "aims.tc"
cases = [["0 ppm/C", "out of range"], ["0.001 ppm/C", "accepted"], ["200 ppm/C", "accepted"], ["200.001 ppm/C", "out of range"]]
[[range]]
key = "aims.t_start"
cases = [["0 us", "out of range"], ["1 ns", "accepted"], ["100 us", "accepted"], ["100.001 us", "out of range"]]
[[range]]
key = "aims.psrr_10k"
cases = [["0 dB", "out of range"], ["0.001 dB", "accepted"], ["120 dB", "accepted"], ["120.001 dB", "out of range"]]
[[range]]
key = "aims.pm"
cases = [["0 deg", "out of range"], ["0.001 deg", "accepted"], ["90 deg", "accepted"], ["90.001 deg", "out of range"]]
[[range]]
key = "aims.ipd"
cases = [["-1 nA", "out of range"], ["0 uA", "out of range"], ["1 pA", "accepted"], ["10 uA", "accepted"], ["10.001 uA", "out of range"]]
[[range]]
key = "aims.loop_gain"
cases = [["0 dB", "out of range"], ["0.001 dB", "accepted"], ["140 dB", "accepted"], ["140.001 dB", "out of range"]]
[[range]]
key = "headroom.margin"
cases = [["0 mV", "out of range"], ["1 uV", "accepted"], ["300 mV", "accepted"], ["0.300001 V", "out of range"]]
[[range]]
key = "tolerance.vref"
cases = [["0 %", "out of range"], ["0.001 %", "accepted"], ["50 %", "accepted"], ["50.001 %", "out of range"]]
[[range]]
key = "tolerance.tc"
cases = [["0 ppm/C", "out of range"], ["0.001 ppm/C", "accepted"], ["100 ppm/C", "accepted"], ["100.001 ppm/C", "out of range"]]
[[range]]
key = "tolerance.iq"
cases = [["0 %", "out of range"], ["0.001 %", "accepted"], ["50 %", "accepted"], ["50.001 %", "out of range"]]
[[range]]
key = "tolerance.pm"
cases = [["0 deg", "out of range"], ["0.001 deg", "accepted"], ["45 deg", "accepted"], ["45.001 deg", "out of range"]]

[[aim]]
key = "aims.iq"
cases = [["20 uA", "accepted"], ["20.001 uA", "looser"], ["20000 nA", "accepted"], ["0.02 mA", "accepted"], ["20001 nA", "looser"]]
[[aim]]
key = "aims.tc"
cases = [["50 ppm/C", "accepted"], ["50.001 ppm/C", "looser"]]
[[aim]]
key = "aims.pm"
cases = [["45 deg", "accepted"], ["44.999 deg", "looser"]]
[[aim]]
key = "aims.psrr_10k"
cases = [["40 dB", "accepted"], ["39.999 dB", "looser"]]
[[aim]]
key = "aims.ipd"
cases = [["1 uA", "accepted"], ["1000 nA", "accepted"], ["1.001 uA", "looser"]]
[[aim]]
key = "aims.t_start"
cases = [["10 us", "accepted"], ["10.001 us", "looser"], ["0.01 ms", "accepted"]]
[[aim]]
key = "aims.sigma_vref"
cases = [["0.66666 %", "accepted"], ["0.66667 %", "looser"]]
