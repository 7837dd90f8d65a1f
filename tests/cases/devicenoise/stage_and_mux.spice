* hand-written test input shaped like the reduced extraction: stage 2 and the multiplexer of the p line
.subckt tdc_comparator clk vinp vinn set0 set1 set2 outp outn vdd vss
X10 xlinep_xs2_a__a_1_2t0 tapp1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
X11 xlinep_xs2_a__a_1_2t0 tapp1 xlinep_xs2_n1 vss sg13_lv_nmos w=0.8u l=0.13u
X12 xlinep_xs2_n1 ctl2 xlinep_xs2_n2 vss sg13_lv_nmos w=0.8u l=0.13u
X13 xlinep_xs2_n2 vinp vss vss sg13_lv_nmos w=2u l=0.5u
X14 xlinep_xs2_a ctl2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
X15 tapp2 xlinep_xs2_a vdd vdd sg13_lv_pmos
+ w=1.6u l=0.13u
X16 tapp2__2 xlinep_xs2_a__a_1_2t0 vss__5 vss sg13_lv_nmos w=0.8u l=0.13u
X17 vss xlinep_xs2_a vss vss sg13_lv_nmos w=0.6u l=0.5u
X18 vss__5 xlinep_xs2_a__a_1_2t0 vss vss sg13_lv_nmos w=0.6u l=0.5u
X20 tapp1 sel1 xlinep_xmux_m vss sg13_lv_nmos w=0.6u l=0.13u
X21 tapp1 selb1 xlinep_xmux_m__1 vdd sg13_lv_pmos w=0.9u l=0.13u
X22 tapp2__2 sel2 xlinep_xmux_m vss sg13_lv_nmos w=0.6u l=0.13u
X23 tapp2 selb2 xlinep_xmux_m__1 vdd sg13_lv_pmos w=0.9u l=0.13u
X24 xlinep_xmux_m sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u
X25 xlinep_xmux_mb xlinep_xmux_m vss vss sg13_lv_nmos w=0.5u l=0.13u
X26 xlinep_xmux_mb xlinep_xmux_m__1 vdd vdd sg13_lv_pmos w=1u l=0.13u
X27 linep xlinep_xmux_mb vss vss sg13_lv_nmos w=1u l=0.13u
X28 linep xlinep_xmux_mb vdd vdd sg13_lv_pmos w=2u l=0.13u
X30 xlinep_xs3_a tapp2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
X31 tapp1 xlinep_xs1_a vdd vdd sg13_lv_pmos w=1.6u l=0.13u
Rr1 xlinep_xs2_a xlinep_xs2_a__a_1_2t0 41.2
Rr2 tapp2 tapp2__2 18.5
Rr3 xlinep_xmux_m xlinep_xmux_m__1 22.7
Rr4 vss vss__5 3.1
Cr1 xlinep_xs2_a vss 0.42f
Cr2 xlinep_xs2_a__a_1_2t0 vss 0.65f
Cr3 tapp2 vss 1.1f
Cr4 xlinep_xmux_m tapp1 0.08f
.ends
