* Two diode-connected npn13G2 units of cwr_npn_cc at hbt_typ: Q1 at 40 nA, Q2 at 5 nA (1:8), op at 26, 27, 28 C.
* A second simulation for tests/test_hbt.py: V_BE, dV_BE and their slopes at 27 C, off the table's grid.
.lib cornerHBT.lib hbt_typ
XQ1 a a 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
I1 0 a DC 40n
XQ2 b b 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
I2 0 b DC 5n
.control
option numdgt=12
option temp=26
op
let va_26c = v(a)
print va_26c
let vb_26c = v(b)
print vb_26c
option temp=27
op
let va_27c = v(a)
print va_27c
let vb_27c = v(b)
print vb_27c
option temp=28
op
let va_28c = v(a)
print va_28c
let vb_28c = v(b)
print vb_28c
.endc
.end
