* parasitic capacitors of a delay_stage piece, net a split in two
.subckt delay_stage in out vin ctl vdd vss
C0 a vss 1.5f
C1 a__1 vss 0.5fF
C2 out a__1 2e-16
C3 an vss 9f
C4 n1 vss 3f
C5 out vss 0.7f
.ends
