* tdc_comparator, extracted by Magic
.subckt tdc_comparator clk vinp vinn set0 set1 set2 outp outn vdd vss
.ends
