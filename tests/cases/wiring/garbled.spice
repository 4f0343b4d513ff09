* Garbled: C1's value has two decimal points.
.subckt garbled N
C0 N a 1f
C1 N b 1..5f
.ends garbled
