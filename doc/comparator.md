# tdc_comparator

tdc_comparator is a reconfigurable time-domain comparator after "A Reconfigurable Time-Domain Comparator for Multi-Sensing Applications" (Sections II and III), built on IHP SG13G2 with sg13_lv_nmos and sg13_lv_pmos at 1.2 V. It contains two delay lines (p and n) of seven current-starved stages, a 7-to-1 tap multiplexer on each line, a NAND-latch phase detector and a mode decoder. While clk is low every node is reset. When clk rises, the edge travels down each line at a speed set by that line's input, and the detector reports which line delivered its selected tap first.

The supply is 1.2 V (1.08 V to 1.32 V) over -40 °C to 125 °C, and the input common mode is 0.6 V nominal.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| clk | input | reset when low, evaluate when high |
| vinp, vinn | input | differential analog input |
| set0, set1, set2 | input | mode select (set0 is the least significant bit), changed only while clk is low |
| outp | output | rises when vinp > vinn, low while clk is low |
| outn | output | rises when vinn > vinp, low while clk is low |

## Modes

The mode N is the binary value of set[2:0]. The decoder drives the thermometer enable ctl[i] = (N ≥ i) to stage i of both lines and the one-hot select sel[i] = (N = i) to both multiplexers. Stages past N never toggle, and their taps are ignored. Mode 0 is power-down, where no stage is enabled, no tap is selected, both multiplexer outputs are held low and both outputs stay low. A higher mode averages the noise and offset of more stages at the cost of delay and energy.

| set[2:0] | N | ctl[7:1] | sel |
|---|---|---|---|
| 000 | 0 | 0000000 | none |
| 001 | 1 | 0000001 | 1 |
| 010 | 2 | 0000011 | 2 |
| 011 | 3 | 0000111 | 3 |
| 100 | 4 | 0001111 | 4 |
| 101 | 5 | 0011111 | 5 |
| 110 | 6 | 0111111 | 6 |
| 111 | 7 | 1111111 | 7 |

## Delay stage

delay_stage is two inverters. The first inverter pulls node a up through mpu, which is not starved, so reset is fast. It pulls node a down through mnin, the enable switch men and the starving foot mst in series. The gate of mst is vin, which is vinp in the p line and vinn in the n line, so a higher input discharges node a faster. The second inverter (mp2, mn2) drives out, which feeds the next stage and the multiplexer tap. A rising edge at in therefore meets one starved transition per stage, the fall of node a.

When ctl is low, men is open and mkp holds node a at vdd, so out stays low and no later stage toggles. When in falls during reset, mpu restores node a and mn2 pulls out low.

| Port | Function |
|---|---|
| in | edge from the previous stage, or clk for stage 1 |
| out | edge to the next stage and the multiplexer tap |
| vin | line input, gate of the starving foot |
| ctl | stage enable, ctl[i] from the decoder |
| vdd, vss | supply and ground |

The sizes below are those of design/comparator.json. Widths are totals over all fingers.

| Device | Type | W (um) | L (um) | ng | Drain, gate, source, bulk | Purpose |
|---|---|---|---|---|---|---|
| mpu | sg13_lv_pmos | 1.0 | 0.13 | 1 | a, in, vdd, vdd | unstarved pull-up, resets node a |
| mnin | sg13_lv_nmos | 2.0 | 0.13 | 1 | a, in, n1, vss | input switch of the pull-down |
| men | sg13_lv_nmos | 2.0 | 0.13 | 1 | n1, ctl, n2, vss | enable switch |
| mst | sg13_lv_nmos | 1.0 | 1.0 | 1 | n2, vin, vss, vss | starving foot, sets the stage delay from vin |
| mkp | sg13_lv_pmos | 0.3 | 0.13 | 1 | a, ctl, vdd, vdd | holds node a high in a disabled stage |
| mp2 | sg13_lv_pmos | 2.0 | 0.13 | 1 | out, a, vdd, vdd | drives the rising edge of out |
| mn2 | sg13_lv_nmos | 0.3 | 1.0 | 1 | out, a, vss, vss | resets out, with its current limited against crowbar |
| mcl | sg13_lv_nmos | 1.6 | 1.0 | 2 | vss, a, vss, vss | MOS load capacitor on node a |

The stage of the paper (Section III.A) also starves the second inverter with a PMOS gated by the opposite input. That device is left out, because at ss_cold its source-gate voltage is only 1.08 V − 0.6 V = 0.48 V. The second inverter's NMOS is gated by node a alone and never by the line's input. An NMOS starved by a low input would reset out too slowly, and the previous decision could survive into the next cycle.

### Hand sizing

The stage delay is aimed at 0.5 ns to 1 ns at tt with vin = 0.6 V. The delay is the time node a takes to fall from vdd to the switching threshold V_M of the second inverter,

t_stage ≈ C_L · (vdd − V_M) / I_D, or C_L · vdd / (2 · I_D) with V_M = vdd/2,

where I_D is the current of the pull-down stack with vin = 0.6 V. mnin and men are wide minimum-length switches, so most of the stack's voltage is across mst while node a is high. Near the end of the fall mst leaves saturation and the current drops, which the hand calculation does not model.

mst has L = 1 um. The long channel gives a low G_m and therefore a high voltage-to-time gain, which goes as C_L/G_m. Its gate area of 1 um² sets the stage offset by Pelgrom's law, and its W/L sets the current and so the delay. With a long channel the ff_hot corner can be slower than ss_cold, so W/L is checked at both.

C_L is the capacitance of node a. It is made of the gate of mcl (1.6 um² in two fingers), the gates of mp2 and mn2, the drains of mpu, mnin and mkp, and the wiring from extraction. The gate-drain overlaps of mp2 and mn2 count twice (Miller), since out swings the full supply while node a falls. mcl is the largest part, and it sets the gain and the delay without widening the switching devices. Note that mcl is an inversion-mode capacitor, so its capacitance falls once node a drops below the NMOS threshold. The hand calculation (gougeline/stage.py) takes I_D and each device capacitance from one operating point, with node a held halfway between vdd and V_M and out at vdd/2, and adds the wiring capacitance of the extracted netlist. Note that the kit's PSP model reports the gate overlap capacitances (cgsol, cgdol) apart from cgg, and this calculation counts only the gate-drain overlaps of mp2 and mn2, so C_a and C_out leave out the other overlaps. The multiplexer's hand estimate counts them all.

While node a falls slowly, mp2 and mn2 conduct together. At ff_hot this crowbar current, not C·vdd², would dominate the stage energy with a plain inverter. mn2 is therefore narrow and long (W 0.3 um, L 1 um), which limits the crowbar current to that of a weak device. The supply charge of one ff_hot transition is compared with C·vdd² in tests/test_extracted_stage.py. The price is a slower fall of out during reset, which the low phase of the clock covers. mp2 is wide to give a sharp rising edge to the next stage and the tap.

## Tap multiplexer

tap_mux selects the tap of stage N for the phase detector. Seven transmission gates (cell tgate) join tap1 to tap7 to the internal node m, and the gate of tap i conducts while sel_i is high and selb_i low. The decoder selects at most one tap. In mode 0 no gate conducts and mhold, driven by sel0, holds m low, so out stays low while the taps are idle. Two inverters buffer m to out, so out follows the selected tap with the same sense. Both multiplexers of the comparator are this cell, driven by the same select wires.

| Port | Direction | Function |
|---|---|---|
| tap1 to tap7 | input | stage outputs of one line |
| sel0 | input | mode 0, holds m low |
| sel1 to sel7 | input | one-hot select, nmos gate of each transmission gate |
| selb1 to selb7 | input | complement of each select, pmos gate |
| out | output | the selected tap, buffered |
| vdd, vss | supply | supply and ground |

| Device | Type | W (um) | L (um) | Drain, gate, source | Purpose |
|---|---|---|---|---|---|
| xtg1 to xtg7 (mn) | sg13_lv_nmos | 0.5 | 0.13 | m, sel_i, tap_i | transmission gate, passes the falling edge |
| xtg1 to xtg7 (mp) | sg13_lv_pmos | 1.0 | 0.13 | m, selb_i, tap_i | transmission gate, passes the rising edge |
| mhold | sg13_lv_nmos | 0.3 | 0.13 | m, sel0, vss | holds m low in mode 0 |
| mp1, mn1 | sg13_lv_pmos, sg13_lv_nmos | 1.0, 0.5 | 0.13 | mb, m | first buffer inverter |
| mp2, mn2 | sg13_lv_pmos, sg13_lv_nmos | 2.0, 1.0 | 0.13 | out, mb | output inverter, drives the detector |

Sizes are the tap_mux section of design/comparator.json, with every device of one finger. Node m carries the junctions of all fourteen transmission-gate devices and of mhold. An unselected tap that rises couples onto m through the overlap capacitance of its open gate, but the selected gate holds m at its own tap's level, and mhold does so in mode 0.

## Mode decoder

mode_decoder turns set[2:0] into the thermometer enables ctl1 to ctl7 and the one-hot selects sel0 to sel7 of the table in Modes, with the complements selb1 to selb7 that the transmission gates need. It is static CMOS of 29 gates and 88 transistors.

| Port | Direction | Function |
|---|---|---|
| set0, set1, set2 | input | mode, set0 least significant, changed only while clk is low |
| ctl1 to ctl7 | output | stage enables, ctl_i = (N ≥ i), to stage i of both lines |
| sel0 | output | high in mode 0 only, to mhold of both multiplexers |
| sel1 to sel7 | output | one-hot select, sel_i = (N = i) |
| selb1 to selb7 | output | complement of sel1 to sel7 |
| vdd, vss | supply | supply and ground |

One gate makes the complement of each enable from set[2:0] directly.

| Enable | Complement | Gate |
|---|---|---|
| ctl1 = set2 + set1 + set0 | sel0 | nor3 |
| ctl2 = set2 + set1 | ctlb2 | nor2 |
| ctl3 = set2 + set1 · set0 | ctlb3 | aoi21 |
| ctl4 = set2 | ctlb4 | inv |
| ctl5 = set2 · (set1 + set0) | ctlb5 | oai21 |
| ctl6 = set2 · set1 | ctlb6 | nand2 |
| ctl7 = set2 · set1 · set0 | ctlb7 | nand3 |

Each enable is driven from its complement by an inverter of drive strength (inv_drive), because ctl_i is loaded by the gates of men and mkp in one stage of each line and by the wires along both lines. A select is high where its enable is high and the next one is low, so selb_i = nand2(ctl_i, ctlb_{i+1}) and sel_i is its inverse. sel7 is the inverse of ctlb7 and selb7 the inverse of sel7. The selects load only the transmission gates, so their gates are of logic strength.

The gates are cells of their own (inv, inv_drive, nand2, nand3, nor2, nor3, aoi21, oai21), each with its schematic and symbol, sized by the logic section of design/comparator.json. Logic-strength devices are W 0.5 um (nmos) and 1.0 um (pmos), drive-strength devices 1.0 um and 2.0 um, all at L 0.13 um. Series devices are not widened, because the decoder changes state only in the reset phase and its speed does not enter the decision delay.

## Phase detector

phase_detector decides which line delivered its selected tap first. It is two identical halves (cell detector_half), one per line, cross-coupled through the arbiter outputs qp and qn. In each half a NAND2 (nand2_arbiter) takes the line's input and the other half's arbiter output, a metastability filter follows it, and a second NAND2 (nand2_clk) with an inverter (inv_out) gates the result with clk.

| Port | Direction | Function |
|---|---|---|
| inp | input | output of the p line's multiplexer (linep in tdc_comparator) |
| inn | input | output of the n line's multiplexer (linen) |
| clk | input | outputs enabled while high |
| outp | output | rises when inp rose first, low while clk is low |
| outn | output | rises when inn rose first, low while clk is low |
| vdd, vss | supply | supply and ground |

While both inputs are low, qp and qn are high. The input that rises first pulls its NAND low, which holds the other NAND high whatever its input does next. The filter of each half is a pmos (mfp) from the other half's arbiter output to node g, with its gate on its own arbiter output, and an nmos (mfn) from g to vss with the same gate. g rises only once q lies a pmos threshold below qo, so while the arbiter is metastable, with qp and qn close together, both g stay low, and at most one output rises. Each output is g and clk (a NAND2 and an inverter), so both outputs are low whenever clk is low, even when the arbiter decides again while the lines reset at different speeds (second review, case 2). The arbiter is not reset by clk. It follows the lines, which are low before clk rises.

| Device | Type | W (um) | L (um) | Drain, gate, source | Purpose |
|---|---|---|---|---|---|
| xarb (mpa, mpb) | sg13_lv_pmos | 3.0 | 0.13 | q, in or qo, vdd | arbiter pull-ups |
| xarb (mna, mnb) | sg13_lv_nmos | 4.0 | 0.13 | q, in, n1 and n1, qo, vss | arbiter pull-down, the input next to the output |
| mfp | sg13_lv_pmos | 2.0 | 0.13 | g, q, qo | filter, fed by the other half's arbiter output |
| mfn | sg13_lv_nmos | 0.5 | 0.13 | g, q, vss | filter, holds g low until the arbiter resolves |
| xgate (mpa, mpb) | sg13_lv_pmos | 1.0 | 0.13 | x, g or clk, vdd | clk gate |
| xgate (mna, mnb) | sg13_lv_nmos | 1.0 | 0.13 | x, g, n1 and n1, clk, vss | clk gate, g next to the output |
| xout (mp, mn) | sg13_lv_pmos, sg13_lv_nmos | 2.0, 1.0 | 0.13 | out, x | output inverter |

Sizes are the phase_detector section of design/comparator.json. The wiring of qp and qn, which run the length of both routing channels and cross between the halves, is 17 fF of the 48 fF on each node, so the arbiter devices are wide to raise g_m against that load. A first sizing, with 1 um arbiter devices, a 0.5 um nmos in the clk gate and a 1 um filter pmos, was extracted and run through the same deck while this cell was drawn, and was not committed. It took 400 ps for t_pd at tt and 683 ps at ss_cold, and at ss_cold a separation of 1 ps was not decided within the 1.4 ns left in the clk-high phase. The sizes above give 232 ps and 383 ps and decide 1 ps at every corner (Measured figures). The wider arbiter loads the multiplexer's buffer with 7 um of gate per line input.

## Layout

delay_stage is placed device by device by its own generator. tap_mux, mode_decoder and the halves of phase_detector are drawn by a row generator (gougeline/layout/rows.py) from the flat devices of their connectivity, so their wiring follows the description whenever it changes. The nmos devices form one row and the pmos devices another, group by group (a gate, or a transmission gate), from the same left edge. Gates are contacted on the side of each row away from the routing, so that the source and drain strips run straight up (nmos) or down (pmos) on Metal1. Each net has a Metal2 track in the channel beside each row it touches, and a Metal3 link joins its two tracks. vss runs on a track of the nmos channel to the substrate tie ring, and vdd on a track of the pmos channel to the NWell tie ring that encloses the pmos row and its channel. Signal ports are labelled on Metal2 at their tracks, vdd on the NWell ring and vss on the substrate ring.

| Cell | Width (um) | Height (um) | Area (um²) |
|---|---|---|---|
| delay_stage | 14.46 | 9.94 | 143.7 |
| tap_mux | 18.57 | 12.04 | 223.6 |
| mode_decoder | 66.61 | 13.72 | 913.9 |
| phase_detector | 23.37 | 16.04 | 374.9 |
| tdc_comparator | 200.88 | 48.60 | 9,763 |

The areas are signoff's figures of `signoff run signoff/comparator.toml --only drc,lvs,pex` at commit f97205b (phase_detector at commit d0a2369, tdc_comparator at commit 0a9fbbe), and the widths and heights are the bounding boxes of the same GDS files. The decoder is a single pair of rows, 4.9 times as wide as it is tall. Its shape is not yet fitted to the floorplan of tdc_comparator.

phase_detector is drawn as one half and its mirror image about a vertical axis, with the arbiters next to the axis and the output inverters at the outer ends, so that neither side of the arbiter has a systematic advantage from its devices or its own wiring. tests/test_views.py holds the Activ, GatPoly, Cont, pSD, Metal1, Via1 and NWell of the drawn cell against their mirror image. The tracks of q, qo and clk run on to the axis. clk joins straight across on Metal2. qp and qn must cross each other, so each takes a Metal3 column on its own side, a Metal2 jog across the axis at the height of a track that stops short of the gap, and a Metal3 column down to the other half's qo track. The two crossings use the same lengths of Metal2 and Metal3, but they pass the clk join at different places. Extraction gives qp 17.17 fF of wiring and qn 16.96 fF, mostly a difference of coupling to clk, and the extracted detector favours inn by 0.1 ps to 0.2 ps at tt and ff_hot (Measured figures). Metal3 columns are kept free from the tracks of inp, inn and clk to the edges of the cell, for the wires of tdc_comparator. The NWell ring encloses both pmos rows and the substrate ring the whole cell.

## Floorplan

![tdc_comparator as drawn](floorplan.png)

The figure is drawn from build/gds/tdc_comparator.gds by `python doc/floorplan.py` (Activ green, GatPoly red, Metal1 blue, Metal2 orange, Metal3 cyan, NWell yellow), at the commit named in Measured figures. tdc_comparator is 200.88 um wide and 48.60 um tall, 9,763 um² against the 30,000 um² of the specification (signoff's figure tdc_comparator.area_um2 at commit 0a9fbbe).

| Block | Place |
|---|---|
| p line (tdc_line: seven stages, the dummy stage and the multiplexer) | above the axis, the input end on the left |
| n line | the mirror image of the p line below the axis |
| channel on the axis | ctl1 to ctl7, sel0 to sel7, selb1 to selb7 and clk, on Metal2 |
| mode_decoder | above the axis at the input end, left of the p line |
| phase_detector | on the axis at the output end |
| channels above and below | linep and linen into the detector, clk into the detector, the vdd rails |

Each line is one pair of rows drawn by the row generator from the flat devices of tdc_line, stage by stage from the input end, then the dummy stage and the multiplexer, with a dummy gate beside each end of both rows. The n line is the p line mirrored about the axis, so stage i of one line faces stage i of the other and the nmos rows, with the starving devices, lie next to the axis. Every net that the two lines share leaves each line towards the axis in one Metal3 column at the same x, runs straight through the channel on the axis from one line to the other and drops a via onto its own track there. The decoder's outputs come down into the same channel, so each enable runs from the decoder along its track to the column of its stage, and from there by equal lengths to both lines. The dummy stage of each line takes sel0 as its enable. sel0 is high only in mode 0, when tap7 stays low, so the dummy loads stage 7 like the others and never switches.

The decoder and the detector are the cells described above, with Metal3 columns kept free in them for the wires from outside (the decoder's outputs downwards, the detector's inputs and clk). Each block keeps its own NWell and substrate tie rings. The substrate rings of the two lines are joined across the axis by a Metal3 column at each end, and those of the decoder and the detector by Metal1 straps across the gaps. A vdd rail of Metal2, 0.6 um wide, runs above and below the comparator, and the two are joined at both ends. Each line's NWell ring is tied to its rail at both of its ends, and those of the decoder and the detector at one. With the rails joined right of the detector only (commit d0a2369), the n line's supply ran the length of the comparator twice, and its first stage was about 25 ps slower than the p line's: at tt tap1 of the faster line led by 112 ps at +10 mV and by 61 ps at −10 mV. With the rails joined at both ends (commit 0a9fbbe) the leads are 86 ps and 75 ps, a residue of about 5 ps in favour of the p line, and in mode 7 linep and linen lead by 503 ps and 485 ps (function bench records). The ports, linep, linen, tapp1 to tapp7 and tapn1 to tapn7 are labelled on their Metal2 tracks in the top cell. tests/test_views.py holds the Activ, GatPoly, Cont, pSD, NWell and Via1 of the lines against their mirror image about the axis, and checks that each of these names is labelled once.

Each tap runs from its stage to the multiplexer at the far end on a track of the nmos channel only, with a short track of the pmos channel and a link at its stage and at the multiplexer (the row generator's split nets). When every tap ran the whole length in both channels (commit d0a2369), tapp1 carried 77 fF of wiring. Now the extracted wiring of tapp1 is 48 fF and that of tapp7 22 fF, against 1.2 fF on out of the delay_stage cell, and node a of a stage carries 13 fF to 14 fF against 3.5 fF. The stages of the drawn lines are therefore slower than the delay_stage cell. Mode 7 at 10 mV decides in 11.8 ns at tt on the extracted comparator (function bench, Measured figures), where seven delay_stage cells, t_mux and t_pd add up to 7 × 0.929 + 0.249 + 0.233 = 6.98 ns. The weak reset device of the second inverter (mn2) also takes longer to discharge a tap, so the last tap of a mode-7 line falls 10.1 ns after clk at tt. The sizing of the next step has to count this wiring.

## Laws and calibration

The sizing laws are written in sympy in gougeline/laws.py: the gain, the time difference N · A_t · ΔV_in between the lines, the decision delay N · t_stage + t_mux + t_pd, the energy N · E_pair + E_fixed with E_pair one stage of each line, the input noise v_stage · √(2/N) with v_stage = √(S_v / (2 · T_w)) over the window T_w = C_L · (vdd − V_M) / I_D in which node a falls to the second inverter's switching point, the offset sigma with the detector's time offset referred through N · A_t, and F_max for the 50 % clock. Each takes ΔV_in = vinp − vinn.

gougeline/calibration.py characterises the devices and the stage per corner at schematic level, through spicelib: DC sweeps of every device size of delay_stage (I_D, g_m, g_ds, C_gg with the overlaps, V_th from the steepest slope of √I_D), the second inverter's transfer for V_M, one stage between a driving and a loading stage at vin = 0.595 V and 0.605 V for t_stage, A_t and the supply energy, and .noise on one stage held at its switching point for S_v of the starving device. For the noise run the pull-up of the first inverter gets a gate of its own, biased so that node a sits at V_M while in stays high, because with in on both gates mst would sit in triode there. Each run has its own folder under build/calibration and is kept until its deck or the kit's model files change. The table was made by `make calibration` at commit 1a98bb5 from an empty cache, in 11.8 s of ngspice CPU for the 36 runs. The device figures are those of mst at V_GS = 0.6 V and V_DS = vdd/2.

| Corner | V_th (V) | I_D (uA) | g_m/I_D (1/V) | V_M (V) | t_stage (ns) | A_t (ps/mV) | E_stage (fJ) | S_v (nV/√Hz) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.244 | 19.55 | 5.60 | 0.689 | 0.883 | 4.05 | 56.5 | 10.13 |
| ss_cold | 0.341 | 14.44 | 7.65 | 0.539 | 1.362 | 8.85 | 38.7 | 8.84 |
| ff_hot | 0.112 | 21.88 | 4.10 | 0.884 | 0.635 | 2.21 | 89.2 | 12.99 |

S_v agrees with 4kT · (2/3) / g_m at the same operating point within 5 % (tests/test_calibration.py). With C_a of the extracted delay_stage cell (27.2 fF, 26.3 fF and 28.3 fF, Measured figures), the noise law gives by hand:

| Corner | T_w (ns) | v_stage (uV) | v_n, mode 7 (uV) | v_n, mode 1 (uV) |
|---|---|---|---|---|
| tt | 0.711 | 269 | 144 | 380 |
| ss_cold | 0.985 | 199 | 106 | 282 |
| ff_hot | 0.564 | 387 | 207 | 547 |

Mode 7 at ff_hot lies over the 150 uV of noise_m7, and mode 1 at tt and ff_hot over the 300 uV of the stretch row noise_m1, since g_m/I_D of mst falls to 4.1 and V_M rises to 0.88 V there, which shortens the window. The load capacitance and the switching point are therefore the sizing's variables for noise, against energy_m7 at ff_hot and decision_m1 at ss_cold. In the drawn lines node a carries about 11 fF more wiring than in the delay_stage cell (Floorplan), which lengthens the window. The sizing that picks the sizes from these laws is not built yet (unbuilt:sizing:gougeline-size).

## Own checks

`make lvs-deck` runs the kit's KLayout LVS deck (libs.tech/klayout/tech/lvs/run_lvs.py) on every drawn cell against the netlist that xschem writes for LVS, where the kit's MOS symbols become M instances. A cell passes only if the deck exits cleanly, its summary reads PASS with matching netlists and no error, and it leaves its database. A changed device width counts as a mismatch, since the deck compares W and L. At commit 0a9fbbe all five cells matched (build/lvs/report.md), and the deck reported 4.7 s to 5.8 s for each cell, 5.8 s for tdc_comparator. At commit 8c9af18 `make lvs-deck` took 48 s on an idle machine.

`make rules` measures two rules of the kit with KLayout regions (gougeline/rules.py), on every layout. LU.b asks that every part of an N+ area in the substrate lies within 20 um of a substrate tie. The distance is taken as Euclidean, and a part of an N+ area beyond it is a violation. The wide-metal rules ask for 0.22 um beside Metal1 wider than 0.3 um (M1.e), 0.24 um beside Metal2 to Metal5 wider than 0.39 um (M2.e to M5.e), 0.6 um where both width and parallel run pass 10 um (M1.f to M5.f) and 5 um beside TopMetal2 wider than 5 um (TM2.bR). Every wide-metal rule applies over a parallel run of more than 1 um, or 50 um for TopMetal2, as the kit's DRC deck has it. The rule text that the specification gives for M1.e names no run. The script measures every gap between a wide line and any other metal of its layer, a wide line facing another one included, which the kit's deck leaves out, and it judges parts of N+ areas, where the kit's deck flags only N+ areas that lie wholly out of reach. On a planted layout of wide-metal gaps that face narrow lines both count the same (tests/test_rules.py). At commits 8c9af18 and 0a9fbbe all five layouts passed every rule (`make rules`).

`make cost` writes doc/cost.md: at commit 4435ecb one clock period of the function bench on the extracted comparator at tt, with a tstep of 20 ps and the KLU solver, took 75.6 s of CPU in mode 1 and 78.4 s in mode 7, 25 and 26 times the 3 s per mode-7 cycle of the time budget. The CPU time depends on the load of the machine: the same command took 153 s and 164 s while other simulations ran beside it, and at commit 3d2d4b7, before the taps were split, 121 s and 195 s.

## Rules for parts not built yet

### Input difference

ΔV_in = vinp − vinn in every law, bench and row. Each starving gate sits at V_com ± ΔV_in/2, so a law written for the deviation of one gate uses ΔV_in/2. With A_t the delay change of one stage per volt at its gate, the time difference between the lines is N · A_t · ΔV_in.

The N stages of each line add independent jitter and mismatch, so the two lines together give √(2N) · A_t · v_stage. Referred to the input, the noise and the offset sigma of a line pair are

v_n(N) = v_stage · √(2/N), σ_os(N) = σ_stage · √(2/N).

The detector's time offset is referred to the input through the line's total delay slope N · A_t, with N counted once. Equations (3) and (4) of the paper (Sections IV.B and IV.C) take ΔV_in at each gate, which gives half these values. A noise or offset row judged with that law would pass at twice its limit.

### Outputs in reset

phase_detector gates outp and outn with clk through matched gates, so both are low whenever clk is low (Phase detector). During reset the two lines fall at different speeds, and the arbiter can decide again. The gating keeps that second decision off the outputs. The function bench counts every cycle in which either output stands above vdd/2 while clk is low (outputs_in_reset). Behind the gates a stale arbiter state shows one gate delay after clk rises, before either line has risen, so the function bench also counts such an output as an error (third review, finding 4). The decision and modes benches, which are not built yet, must fail in the same cases.

The function bench also steps the input across its full range between two mode-7 cycles, from +250 mV to −250 mV, and the second decision must follow the new sign.

### VGA output common mode

A replica bias or a common-mode loop holds the VGA's output common mode at 0.6 V over supply, process and resistor corners (rppd bcs and wcs). The vga_gain bench states a common-mode window, inside the 0.4 V to 0.8 V that the comparator's drift study spans, and fails when the output leaves it.

## Measured figures

The table below was made at commit 36fc93a by `python -m gougeline characterise --jobs 1` after `make` and `signoff extract signoff/comparator.toml delay_stage`. tests/test_extracted_stage.py runs the same calculation and judges it. Each deck drives the extracted stage from a second extracted stage and loads it with a third, with vin = 0.6 V and ctl high, and the stage under test has a supply of its own. The delay runs from in to out at vdd/2 on the rising clock edge. E is the supply charge of the stage under test over one evaluation and one reset, times vdd, and C is C_a + C_out.

| Corner | I_D (uA) | C_a (fF) | C_out (fF) | C_L·vdd/(2·I_D) (ns) | Simulated delay (ns) | Ratio | Reset delay (ns) | E (fJ) | C·vdd² (fJ) | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 19.3 | 27.2 | 3.0 | 0.846 | 0.929 | 1.10 | 0.409 | 58.1 | 43.5 | 1.34 |
| ss_cold | 13.8 | 26.3 | 2.6 | 1.028 | 1.431 | 1.39 | 0.521 | 40.5 | 33.7 | 1.20 |
| ff_hot | 22.1 | 28.3 | 3.2 | 0.848 | 0.671 | 0.79 | 0.391 | 90.0 | 54.9 | 1.64 |

The extracted wiring adds 3.54 fF to node a and 1.17 fF to out. V_M is 0.689 V at tt, 0.539 V at ss_cold and 0.884 V at ff_hot. The test passes a delay ratio between 1/√2 and √2 at every corner, so an error of a factor of 2 in either the hand calculation or the measurement leaves the band. ss_cold sits at 1.39, close to the upper edge, because V_M is low there and the stack current falls as mst leaves saturation near the end of the swing. With C_L·(vdd − V_M)/I_D instead, the ratios are 1.29, 1.39 and 1.20.

The supply energy at ff_hot is 1.64 times C·vdd², and the test passes 0.9 to 2.0. A schematic-level probe at the same commit, with mn2 replaced by a 2 um/0.13 um device and the deck otherwise unchanged, took 173 fJ per cycle at ff_hot against 89 fJ for the limited stage, so the narrow mn2 halves the stage energy. The stronger mn2 also lowers V_M, and the tt delay of that probe rose from 0.88 ns to 1.01 ns. 14 stages at 90 fJ give 1.3 pJ per mode-7 decision before the multiplexers, the detector and the decoder are added.

Reset at the line's input extremes (second review, case 3): the same deck at ss_cold, with a high phase of 120 ns so that the slowest starved edge completes, gave the table below. It was run by `pytest -s tests/test_extracted_stage.py -k reset_does_not` at commit 643fa54, which adds that test, after `make`. The reset delay changes by a factor of 1.06 while the starved delay changes 80-fold, so the reset of out does not follow the input. The test passes a spread of at most 1.1.

| vin (V) | Starved delay (ns) | Reset delay (ns) |
|---|---|---|
| 0.35 | 41.362 | 0.490 |
| 0.60 | 1.431 | 0.521 |
| 0.85 | 0.513 | 0.520 |

A stage of 41 ns at vin = 0.35 V means a mode-7 line at that input takes about 290 ns at ss_cold. No row of the specification is judged at that input yet, and the modes bench is not built.

The CPU time of one such deck at tt (three extracted stages over 13 ns, ngspice's start-up and model loading included) was 0.34 s to 0.44 s with a tstep of 20 ps and 1.13 s to 1.23 s with 5 ps, over three runs each of `python -m gougeline characterise --corners tt --jobs 1 --tstep 20p` and `--tstep 5p` at commit 36fc93a. The stage delay agreed to 1 ps between the two steps.

### Tap multiplexer and mode decoder

The figures below were made by `pytest -s tests/test_extracted_cells.py` at commit 9343008, after `make`. The test extracts both cells with `signoff extract` and simulates them at tstep 20 ps (multiplexer) and 50 ps (decoder). Each tap of the multiplexer is driven by a 100 ps ramp, and out is loaded by one inverter of sg13_lv devices at the logic drive size (W 1 um and 2 um, L 0.13 um), in place of the phase detector, which is not drawn yet. t_mux runs from the selected tap's vdd/2 crossing to out's, and the table gives the greatest over the seven selects.

| Corner | t_mux rising (ps) | t_mux falling (ps) | Hand estimate rising (ps) | Hand estimate falling (ps) | Ratio | ngspice CPU (s) |
|---|---|---|---|---|---|---|
| tt | 249.0 | 241.3 | 277.8 | 281.6 | 0.90, 0.86 | 1.45 |
| ss_cold | 416.7 | 409.8 | | | | 1.49 |
| ff_hot | 171.3 | 168.3 | | | | 1.86 |

The hand estimate (gougeline/mux.py) takes its currents and device capacitances from one operating point with m, mb and out at vdd/2, adds the extracted wiring of each net, and sums three terms. The transmission gate charges m as R_on · C_m, with R_on = (vdd/2)/I taken from the gate's current while its tap sits at the rail and m at vdd/2 (3.39 kΩ rising, 3.51 kΩ falling). Each inverter moves its load by vdd/2 at the current of its switching device with V_GS = vdd, C · vdd/(2 · I_D), and half the length of its input's edge is added in quadrature, t = √(t_step² + (t_ramp/2)²), an empirical rule for a ramp input. The device capacitances include the overlap capacitances, which the kit's PSP model reports apart from cgg, and an inverter's gate-drain overlap counts twice.

| Term at tt, rising | Value |
|---|---|
| C_m, of which wiring | 30.97 fF, 19.70 fF |
| C_mb, of which wiring | 14.00 fF, 5.99 fF |
| C_out, of which wiring | 13.30 fF, 3.19 fF |
| Gate, R_on · C_m | 105.1 ps |
| First inverter, step and with the slope of m | 50.8 ps, 116.8 ps |
| Second inverter, step and with the slope of mb | 23.4 ps, 56.0 ps |

The test passes a ratio of simulated to hand delay between 1/√2 and √2 for each edge. With every input taken as a step, the sum is 179.4 ps rising and 180.1 ps falling, ratios 1.39 and 1.34, so the slopes account for a third of the delay. R_on is taken at the crossing, not with both ends of the gate at vdd/2, where both of its devices are at their weakest, because the tap end of the gate sits at the rail during an edge.

Most of C_m is wiring: node m reaches all fourteen transmission-gate devices and runs the full width of both routing channels, beside the tracks of the taps and selects. The schematic netlist, without that wiring, gave 130.4 ps rising and 128.6 ps falling at tt. The rising and falling delays differ by 3 %, because the buffer is balanced, so the comparison with the hand estimate would not catch an exchange of the two edges.

At every corner every output of the decoder lay within 0.2 mV of the rail that the architecture's table gives, for all eight codes, against the limit of 10 % of vdd. The decoder's outputs are not loaded in this test, so it says nothing of how fast ctl settles under the lines' load. Each decoder deck took 5.3 s to 7.5 s of ngspice CPU and each multiplexer deck 1.5 s to 1.9 s. The hand estimate's operating point took 0.34 s. The whole file took about 30 s.

### Phase detector

The figures below were made by `pytest -s tests/test_extracted_detector.py` at commit d0a2369, after `make`. The test extracts phase_detector with `signoff extract` and runs one deck per corner at tstep 10 ps through 20 clk periods of 4 ns. clk rises 0.2 ns into each period and falls at 2.2 ns. The earlier input rises at 0.8 ns and the later one by the separation after it, each as a 50 ps ramp, and both fall at 2.6 ns, or 0.6 ns apart in the reset cycles. Each output is loaded by one inverter of the logic drive size (W 1 um and 2 um, L 0.13 um). Delays run between vdd/2 crossings.

t_pd is the delay from the earlier input to its output with the other input 100 ps behind, where the arbiter has locked before the later edge arrives. The hand estimate (gougeline/detector.py) follows the multiplexer's: currents and device capacitances of the p half's path from one operating point with inp high, inn low, clk high and every node of the path at vdd/2, the extracted wiring of each node added, each node moved by vdd/2 at its drive current, and half of the input's edge added in quadrature (the 50 ps input ramp for the arbiter). The filter's drive is its pmos fed through the n half's two arbiter pull-ups.

| Corner | t_pd, inp first (ps) | t_pd, inn first (ps) | Hand estimate (ps) | Ratio | Decided in both orders down to (ps) | ngspice CPU (s) |
|---|---|---|---|---|---|---|
| tt | 233.1 | 232.7 | 207.6 | 1.12 | 0.2 | 10.77 |
| ss_cold | 385.3 | 384.7 | | | 0.5 | 11.94 |
| ff_hot | 168.1 | 167.9 | | | 0.2 | 8.60 |

| Node at tt | Drive current (uA) | Capacitance, of which wiring (fF) | Term (ps) |
|---|---|---|---|
| qp falling | 897 | 47.52, 17.17 | 40.4 |
| g rising | 256 | 15.51, 8.12 | 48.3 |
| x falling | 195 | 16.56, 7.03 | 62.6 |
| outp rising | 340 | 13.46, 3.35 | 56.2 |

The test passes a ratio between 1/√2 and √2 in both orders, so a factor of 2 in either figure leaves the band. Taken as steps, the four terms sum to 143 ps (ratio 1.63), so the edges of the inputs to each gate account for a third of the estimate. The estimate starts the filter at the vdd/2 crossing of qp, although its pmos conducts once qp is a threshold below qn, and it leaves out the filter nmos, which fights g until qp falls below its threshold.

The resolution table gives the delay from the later input to the winning output, and a wrong or missing decision in place of a delay. At 100 ps the delay is t_pd − 100 ps, so the later edge does not disturb the decision. At 20 ps it is 41 ps longer than t_pd − 20 ps at tt, because the later input arrives while the first NAND is still falling. Below that the delay grows as τ · ln(1/separation), with τ of 60 ps to 80 ps at tt and 160 ps to 290 ps at ss_cold, from the steps between 5 ps, 1 ps and 0.5 ps.

| Separation (ps) | Earlier input | tt (ps) | ss_cold (ps) | ff_hot (ps) |
|---|---|---|---|---|
| 100 | inp | 133.1 | 285.3 | 68.1 |
| 100 | inn | 132.7 | 284.7 | 67.9 |
| 20 | inp | 254.1 | 426.7 | 182.8 |
| 20 | inn | 253.2 | 425.0 | 182.1 |
| 5 | inp | 331.2 | 621.7 | 235.4 |
| 5 | inn | 327.4 | 609.7 | 233.1 |
| 1 | inp | 430.1 | 974.3 | 294.2 |
| 1 | inn | 410.1 | 899.2 | 281.8 |
| 0.5 | inp | 482.8 | 1171.5 | 325.6 |
| 0.5 | inn | 440.9 | 1013.3 | 299.5 |
| 0.2 | inp | 637.7 | neither output rose | 437.3 |
| 0.2 | inn | 474.0 | 1133.2 | 317.9 |
| 0.1 | inp | outn rose | neither output rose | outn rose |
| 0.1 | inn | 491.1 | 1197.1 | 327.6 |

The smallest separation that the extracted detector decides correctly in both orders, with every larger one, is 0.2 ps at tt and ff_hot and 0.5 ps at ss_cold. Below that inn wins or the arbiter is still metastable when clk falls (1.4 ns after the inputs rise), and inputs that rise together give outn at every corner. This systematic preference for inn, between 0.1 ps and 0.2 ps at tt and ff_hot, comes from the crossing of qp and qn between the halves (Layout). At ss_cold the stage's delay falls by 0.92 ns from vin = 0.6 V to 0.85 V (Measured figures, delay_stage), an average of 3.7 ps per mV, so 1 mV gives a mode-1 decision several times the preference there. The arbiter's device mismatch is not simulated here. At ss_cold a decision of 1 ps takes 0.97 ns from the later input.

| Corner | Losing output, highest (mV) | Both outputs at once, highest (mV) | Either output while clk is low, highest (mV) | Inputs rising together | Arbiter decided again in reset |
|---|---|---|---|---|---|
| tt | 4.2 | 4.2 | 6.0 | outn after 516 ps | 2 of 4 cycles |
| ss_cold | 4.4 | 4.4 | 17.9 | outn after 1290 ps | 2 of 4 cycles |
| ff_hot | 5.3 | 5.3 | 8.1 | outn after 341 ps | 2 of 4 cycles |

The levels are the greatest over all 20 periods, and the test fails any above 10 % of vdd. The low-clk window starts 0.3 ns after clk falls, once the outputs' own fall is over, and ends as clk rises again. In the two reset cycles where the winning input falls first, the other arbiter output fell below vdd/2 while clk was low, the second decision of the second review's case 2, and neither output rose. The test checks that this second decision happened, so that the case is exercised. The detector is driven by ideal ramps, not by the multiplexers, and the arbiter's mismatch is not simulated.

### Function of tdc_comparator

The function bench (benches/function.sp, written by `python -m gougeline benches`) drives the extracted tdc_comparator through 21 cycles of an 80 ns clock, high for 40 ns: every mode from 1 to 7 at ΔV_in = +10 mV and then −10 mV, mode 0, mode 7 and mode 1 again in the other order, and mode 7 at +250 mV and then at −250 mV. set[2:0] and the inputs change halfway through each low phase, so every change of mode takes effect in the next cycle, around V_com = 0.6 V. Each output drives one inverter of the logic drive size. The counter (gougeline/function.py) reads the deck's waveforms and counts the cycles with a missing or wrong decision, an output that rises before linep or linen, a tap N of either line that does not rise in mode N, a tap N + 1 that does, anything rising in mode 0, or a line or tap still high when clk rises again (function_errors), and the cycles in which either output stands above vdd/2 from 0.5 ns after clk falls until it rises again (outputs_in_reset). In the ±250 mV cycles only the winning line must reach tap 7 before clk falls, because the losing line's input is 0.475 V. The rows function_errors and outputs_in_reset of signoff/comparator.toml hold both at 0.

The table was made by `signoff sim signoff/comparator.toml function -j 3` on the extracted netlist at commit 0a9fbbe, after `make`, with ngspice's KLU solver and a tstep of 200 ps. The three corners ran in parallel on eight cores and took 993 s of CPU together (`/usr/bin/time` around the command). The time of each run is its wall time from start to the last write of its record, with one ngspice on each core. At commit c333e7b, with the vdd rails joined at one end, the same bench counted two wrong decisions at ff_hot, both in mode 1 at −10 mV, which led to joining them at both ends.

| Corner | function_errors | outputs_in_reset | Slowest decision, mode 7 at 10 mV (ns) | Slowest reset (ns) | Run (s) |
|---|---|---|---|---|---|
| tt | 0 | 0 | 11.78 | 10.12 | 338 |
| ss_cold | 0 | 0 | 17.58 | 13.69 | 355 |
| ff_hot | 0 | 0 | 9.03 | 9.25 | 316 |

The slowest decision sets the clock: 40 ns holds twice the 17.58 ns of ss_cold. The slowest reset is the time from clk falling until the last line or tap has fallen below vdd/2, which in mode 7 is the seventh tap. The decisions at ±250 mV took 7.98 ns at tt and 10.32 ns at ss_cold, since the winning line runs at 0.725 V. On the comparator of commit d0a2369 a mode-7 cycle of 50 ns at tt took 102 s of ngspice CPU with a tstep of 20 ps and KLU, 26 s at 100 ps and 17.6 s at 200 ps, against the 3 s per mode-7 cycle of the time budget. ngspice's default solver took 8.5 minutes for the same cycle at 20 ps. These single-cycle figures come from a deck of one mode-7 cycle at +10 mV, run by hand while the comparator was drawn and not committed. The decision moved by 1.1 ps between 20 ps and 200 ps.

