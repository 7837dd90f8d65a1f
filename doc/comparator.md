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

Every figure in this document and in the datasheet except the kickback is simulated with vinp and vinn driven from ideal voltage sources. A source with resistance must settle the kick of each decision (Reset current, kickback and offset drift) and any step of the input before clk rises again, and while the kick lasts the lines run faster with a lower gain. Through 10 kΩ in each input, mode 1 of the sizing of commit e630082 decides wrongly at F_max in the cycle after a 250 mV step (eight cycles that step between ±10 mV, ±250 mV and ±30 mV at V_com = 0.6 V, on the extracted comparator at tt and ss_cold, a run outside the project's benches that was not kept). From 100 Ω every cycle was right.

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

The sizes below are those of design/comparator.json, where mst, mcl, mp2 and mn2 are written by `gougeline size` (Sizing) and the switches mpu, mnin, men and mkp keep their hand sizes. Widths are totals over all fingers.

| Device | Type | W (um) | L (um) | ng | Drain, gate, source, bulk | Purpose |
|---|---|---|---|---|---|---|
| mpu | sg13_lv_pmos | 1.0 | 0.13 | 1 | a, in, vdd, vdd | unstarved pull-up, resets node a |
| mnin | sg13_lv_nmos | 2.0 | 0.13 | 1 | a, in, n1, vss | input switch of the pull-down |
| men | sg13_lv_nmos | 2.0 | 0.13 | 1 | n1, ctl, n2, vss | enable switch |
| mst | sg13_lv_nmos | 2.595 | 0.75 | 1 | n2, vin, vss, vss | starving foot, sets the stage delay from vin |
| mkp | sg13_lv_pmos | 0.3 | 0.13 | 1 | a, ctl, vdd, vdd | holds node a high in a disabled stage |
| mp2 | sg13_lv_pmos | 2.91 | 0.13 | 1 | out, a, vdd, vdd | drives the rising edge of out |
| mn2 | sg13_lv_nmos | 0.825 | 1.0 | 1 | out, a, vss, vss | resets out, and with mp2 sets the switching point V_M |
| mcl | sg13_lv_nmos | 2.94 | 1.0 | 2 | vss, a, vss, vss | MOS load capacitor on node a |

The stage of the paper (Section III.A) also starves the second inverter with a PMOS gated by the opposite input. That device is left out, because at ss_cold its source-gate voltage is only 1.08 V − 0.6 V = 0.48 V. The second inverter's NMOS is gated by node a alone and never by the line's input. An NMOS starved by a low input would reset out too slowly, and the previous decision could survive into the next cycle.

### Sizing

The delay is the time node a takes to fall from vdd to the switching point V_M of the second inverter, plus the rise of out,

t_stage ≈ T_w + t_out, with T_w = C_L · (vdd − V_M) / I_D,

where I_D is the current of the pull-down stack with vin = 0.6 V. mnin and men are wide minimum-length switches, so most of the stack's voltage is across mst while node a is high. C_L is made of the gate of mcl, the gates of mp2 and mn2, the drains of mpu, mnin and mkp, and the wiring, which in the drawn lines is 13 fF on node a and 35 fF on each tap (design/wiring.json).

Every device of the stage adds noise to its delay, and the sizing counts each one (Laws and calibration). mst's channel noise, of density S_v ≈ 4kT · (2/3) / g_m at its gate, modulates the current that discharges node a, and the delay's sensitivity to that gate weighs it over the noise window T_n. At the gate this gives v_stage² = S_v / (2 · T_n), and since T_n scales with T_w, v_stage² ∝ 1 / ((g_m/I_D) · C_L · (vdd − V_M)). mnin and men carry the same current in series and add less. mpu leaves node a at vdd with the reset noise k·T/C_L, which the stack's current turns into time through node a's slope C_L/I_D. The thermal and flicker noise of mp2 and mn2 moves the switching point of the second inverter, which the same slope turns into time. That time and the stage's gain A_t both scale with C_L/I_D, so the second inverter's share of the input noise falls with the width of its own devices but not with the load. The multiplexer adds its own noise once in each line, so it counts most in mode 1. The load capacitance and a low V_M lower mst's share, at the cost of energy (C_L · vdd² and the crowbar current of the second inverter, which flows for as long as node a takes to fall).

`gougeline size` (gougeline/engine/sizing.py) picks W and L of mst, W of mcl and the widths of mn2 and mp2, keeping each device's finger count and the switches' sizes. It starts from the hand sizing stored in design/comparator.json (sizing.start: mst 1 um/1 um, mcl 1.6 um, mp2 2 um, mn2 0.3 um) and works in rounds. Each round calibrates the laws at the present sizes at tt, ss_cold and ff_hot (Laws and calibration), scales them to nearby sizes (I_D with W and the current per width of the candidate lengths, g_m/I_D with L, V_M with the second inverter's ratio through its diode-connected currents, C_L with the gate areas on node a, T_n with T_w, each device's delay noise as given in Laws and calibration, the crowbar energy with the width of mn2 and T_w), and lets scipy's SLSQP find the least mode-7 energy, plus a tenth of the stage's gate area against that of the start, that meets every row with its margin at every corner. The step of a round is at most a factor of 1.5 in each width, shrinking by 0.7 per round, and L takes only the characterised lengths next to the present one. The sizing has settled when a round moves no width by more than 3 % and the calibrated figures meet every margin. It also keeps mst 30 mV into saturation until node a reaches V_M, since the noise law and its calibration need that. A row that no size within the bounds can meet together with the others, such as a decision time of 50 ps, is refused with the row named and the least figure the laws give, and the design file is not written.

A row listed in sizing.least_figure is taken at its least figure instead, and design/comparator.json lists noise_m7 there. When the laws show that no sizing meets every row but some sizing meets the others, the sizing logs the row as out of reach. From then on each round seeks the least worst noise_m7 that meets the other rows with their margins, within the same steps. The sizing ends when a round moves no width by more than 3 %, or when two calibrated rounds in a row have not lowered noise_m7 below that of the rounds before them, and it takes the calibrated round of least noise_m7 that meets the other rows. predictions.rows marks the row with out_of_reach. The multiplexer is not sized, so its noise is calibrated in the first round and used by every round. For the predictions it is taken again at the chosen sizes, because it depends on the stage's edge and delay.

The margins are those of design/comparator.json (sizing.margins): 55 % for decision_m1, 10 % for energy_m7, offset_m7 and the area, and 25 % for noise_m7. The margin of decision_m1 holds the mode-1 decision within 9 % of that of the sizing of commit fec1982 (2.242 ns against 2.064 ns at ss_cold). The clock of the benches follows the predicted decisions (Clock and steps), so this bounds how much longer every bench simulates, to keep CI within its 60 minutes on two cores. The function and modes decks simulate 369.56 ns and 226.32 ns, against 331.1 ns and 203.54 ns at commit fec1982, while the predicted mode-7 decision is 19 % (ss_cold) to 26 % (tt, ff_hot) longer. The noise margin covers three standard errors of the trnoise bench's short form, about 6 % each in mode 7, and 7 % for the error of the noise law, although the noise bench in signoff is deterministic (Noise of tdc_comparator). It puts the target of noise_m7 at 112.5 uV, which by the laws no sizing within the bounds reaches together with the other rows.

The sizing of commit e630082 (`python -m gougeline size` from the start above) took eleven rounds (predictions.rounds in design/comparator.json). In round 1, where noise_m7 was 241.6 uV at ff_hot, the laws showed it out of reach. Round 11 reached 190.8 uV with the multiplexer's noise of round 1, and its next step moved no width by more than 3 %. The table gives the rows as the design file records them (predictions.rows), with the multiplexer's noise taken at the chosen sizes.

| Row | Limit | Predicted, worst corner | Corner | Margin | Asked |
|---|---|---|---|---|---|
| decision_m1 | 5 ns | 2.242 ns | ss_cold | 55.2 % | 55 % |
| energy_m7 | 5 pJ | 3.625 pJ | ff_hot | 27.5 % | 10 % |
| noise_m7 | 150 uV | 188.6 uV | ff_hot | −25.8 % | 25 %, out of reach |
| offset_m7, 3σ | 15 mV | 4.485 mV | ff_hot | 70.1 % | 10 % |
| area (drawn) | 30,000 um² | 9,928 um² | | 66.9 % | 10 % |

noise_m7 at ff_hot binds and misses its limit. The sizing ends at mst 2.595 um/0.75 um, mcl 2.94 um, mn2 0.825 um and mp2 2.91 um, where V_M at ff_hot is 0.835 V. Against the sizing of commit fec1982, mcl is 2.6 times and mp2 2.9 times as wide, and mst is 0.75 um long instead of 0.5 um.

Three more sizings by the laws started elsewhere, each `python -m gougeline size` on a copy of the design file with the start or a margin changed (their logs were not kept). The table gives the least noise_m7 that each reached, at ff_hot, with the sizes and rows of that round.

| Change | Least noise_m7 (uV) | Round | Sizes | energy_m7 (pJ) | decision_m1 (ns) |
|---|---|---|---|---|---|
| widths only, decision_m1 margin 10 % | 156.4 | 8 | mst 2.82 um/0.5 um, mcl 5.61 um, mn2 1.145 um, mp2 2.595 um | 4.492 | 2.519 |
| mp2 0.5 um long | 135.4 | 5 | mst 2.47 um/1 um, mcl 4.72 um, mn2 0.89 um, mp2 2.25 um | 4.37 | 3.455 |
| mp2 1 um long | 148.8 | 1 | mst 2.5 um/1 um, mcl 2.5 um, mn2 0.8 um, mp2 3 um (the start) | | |

With mp2 0.5 um long the mode-7 decision takes 17.13 ns at ss_cold, against 8.076 ns for the sizing of commit fec1982, and F_max falls to 27.6 MHz. That would about double every bench's simulated time, past what CI can run in 60 minutes on two cores. With mp2 1 um long the sizing stopped after round 1: from that round the laws found no sizing that meets decision_m1, energy_m7 and offset_m7 with their margins even without noise_m7. The lower V_M leaves mst less headroom over its saturation voltage, which the search also holds, and that is the likely cause, but it was not checked. Only the second meets 150 uV by the laws together with the other rows, though not with the 25 % margin of noise_m7, and it is not taken because its benches would not fit CI's 60 minutes, so noise_m7 stays unmet (signoff/pending).

The wiring that the sizing reads comes from the drawn comparator, which the sizing changes, so the two are iterated by hand: `make`, `make wiring`, `make` again. design/wiring.json holds the wiring of a layout drawn while the sizing of commit fec1982 was iterated, with mst 2.55 um, mn2 0.76 um and mcl 1.09 um, and names those sizes (node a 13.0 fF and taps 34.9 fF on average). It has not been extracted again for the present sizes. For the sizing of commit fec1982 three passes moved mst between 2.46 um and 2.605 um, mn2 between 0.75 um and 0.77 um and mcl between 1.08 um and 1.13 um, while the wiring moved by 0.05 fF.

The trade below is that of the sizing of commit fec1982, by the laws calibrated at it, whose noise law counted the starving devices alone (`python -m gougeline size --trade` at commit fec1982, all runs from the calibration cache). No trade about the present sizing has been made. It changes one width at a time and gives each row at its worst corner. mcl × 0.5 stops at 0.3 um per finger, the narrowest finger the sizing allows.

| Change | mst W (um) | mcl W (um) | mn2 W (um) | mp2 W (um) | V_M at ff_hot (V) | decision_m1 (ns) | energy_m7 (pJ) | noise_m7 (uV) |
|---|---|---|---|---|---|---|---|---|
| sized | 2.46 | 1.13 | 0.75 | 1 | 0.743 | 2.064 | 2.830 | 111.8 |
| mcl × 0.5 | 2.46 | 0.6 | 0.75 | 1 | 0.743 | 2.003 | 2.623 | 121.6 |
| mcl × 1.5 | 2.46 | 1.69 | 0.75 | 1 | 0.743 | 2.130 | 3.048 | 103.6 |
| mcl × 2 | 2.46 | 2.26 | 0.75 | 1 | 0.743 | 2.196 | 3.270 | 96.8 |
| mn2 × 0.5 | 2.46 | 1.13 | 0.375 | 1 | 0.810 | 2.002 | 2.528 | 126.0 |
| mn2 × 1.5 | 2.46 | 1.13 | 1.125 | 1 | 0.701 | 2.122 | 3.189 | 102.4 |
| mst × 0.67 | 1.65 | 1.13 | 0.75 | 1 | 0.743 | 2.342 | 2.985 | 111.8 |
| mst × 1.5 | 3.69 | 1.13 | 0.75 | 1 | 0.743 | 1.876 | 2.725 | 111.8 |
| mp2 × 2 | 2.46 | 1.13 | 0.75 | 2 | 0.810 | 1.836 | 2.826 | 117.4 |

By that law a larger mcl or a wider mn2 buys noise against energy, and a smaller one the reverse, while decision_m1 moves by tenths of a nanosecond against its 5 ns. mst's width changes the delay and the crowbar energy but not the noise. A wider mp2 speeds the stage but raises V_M and so the noise. Each row that narrows mcl or mn2 or widens mp2 puts noise_m7 over the target of 112.5 uV. The law of every device also counts mp2's own noise, which falls as mp2 widens.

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

Sizes are the phase_detector section of design/comparator.json. The wiring of qp and qn, which run the length of both routing channels and cross between the halves, is 17 fF of the 48 fF on each node, so the arbiter devices are wide to raise g_m against that load. With these sizes the extracted detector takes 233 ps for t_pd at tt and 385 ps at ss_cold, and it decides a separation of 1 ps at every corner (Measured figures, Phase detector). The wider arbiter loads the multiplexer's buffer with 7 um of gate per line input.

## Layout

delay_stage is placed device by device by its own generator. tap_mux, mode_decoder and the halves of phase_detector are drawn by a row generator (gougeline/layout/rows.py) from the flat devices of their connectivity, so their wiring follows the description whenever it changes. The nmos devices form one row and the pmos devices another, group by group (a gate, or a transmission gate), from the same left edge. Gates are contacted on the side of each row away from the routing, so that the source and drain strips run straight up (nmos) or down (pmos) on Metal1. Each net has a Metal2 track in the channel beside each row it touches, and a Metal3 link joins its two tracks. vss runs on a track of the nmos channel to the substrate tie ring, and vdd on a track of the pmos channel to the NWell tie ring that encloses the pmos row and its channel. Signal ports are labelled on Metal2 at their tracks, vdd on the NWell ring and vss on the substrate ring.

| Cell | Width (um) | Height (um) | Area (um²) |
|---|---|---|---|
| delay_stage | 13.96 | 11.44 | 159.6 |
| tap_mux | 18.57 | 12.04 | 223.6 |
| mode_decoder | 66.61 | 13.72 | 913.9 |
| phase_detector | 23.37 | 16.04 | 374.9 |
| tdc_comparator | 198.88 | 49.92 | 9,928 |

The figures are the bounding boxes of build/gds of the sizing of commit e630082, read with KLayout, and the area of tdc_comparator is the drawn area that the sizing writes to design/comparator.json. On the sizing of commit 4a2fca4 signoff's figure tdc_comparator.area_um2 was that layout's bounding box, 9,647 um². The other cells have not changed since commit f97205b, phase_detector since commit d0a2369. The decoder is a single pair of rows, 4.9 times as wide as it is tall. Its shape is not yet fitted to the floorplan of tdc_comparator.

phase_detector is drawn as one half and its mirror image about a vertical axis, with the arbiters next to the axis and the output inverters at the outer ends, so that neither side of the arbiter has a systematic advantage from its devices or its own wiring. tests/test_views.py holds the Activ, GatPoly, Cont, pSD, Metal1, Via1 and NWell of the drawn cell against their mirror image. The tracks of q, qo and clk run on to the axis. clk joins straight across on Metal2. qp and qn must cross each other, so each takes a Metal3 column on its own side, a Metal2 jog across the axis at the height of a track that stops short of the gap, and a Metal3 column down to the other half's qo track. The two crossings use the same lengths of Metal2 and Metal3, but they pass the clk join at different places. Extraction gives qp 17.17 fF of wiring and qn 16.96 fF, mostly a difference of coupling to clk, and the extracted detector favours inn by 0.1 ps to 0.2 ps at tt and ff_hot (Measured figures). Metal3 columns are kept free from the tracks of inp, inn and clk to the edges of the cell, for the wires of tdc_comparator. The NWell ring encloses both pmos rows and the substrate ring the whole cell.

## Floorplan

![tdc_comparator as drawn](floorplan.png)

The figure is drawn from build/gds/tdc_comparator.gds by `python doc/floorplan.py` (Activ green, GatPoly red, Metal1 blue, Metal2 orange, Metal3 cyan, NWell yellow), at commit fec1982. tdc_comparator is 196.88 um wide and 48.68 um tall, 9,584 um² against the 30,000 um² of the specification (the bounding box at commit fec1982, Layout).

| Block | Place |
|---|---|
| p line (tdc_line: seven stages, the dummy stage and the multiplexer) | above the axis, the input end on the left |
| n line | the mirror image of the p line below the axis |
| channel on the axis | ctl1 to ctl7, sel0 to sel7, selb1 to selb7 and clk, on Metal2 |
| mode_decoder | above the axis at the input end, left of the p line |
| phase_detector | on the axis at the output end |
| channels above and below | linep and linen into the detector, clk into the detector, the vdd rails |

Each line is one pair of rows drawn by the row generator from the flat devices of tdc_line, stage by stage from the input end, then the dummy stage and the multiplexer, with a dummy gate beside each end of both rows. The n line is the p line mirrored about the axis, so stage i of one line faces stage i of the other and the nmos rows, with the starving devices, lie next to the axis. Every net that the two lines share leaves each line towards the axis in one Metal3 column at the same x, runs straight through the channel on the axis from one line to the other and drops a via onto its own track there. The decoder's outputs come down into the same channel, so each enable runs from the decoder along its track to the column of its stage, and from there by equal lengths to both lines. The dummy stage of each line takes sel0 as its enable. sel0 is high only in mode 0, when tap7 stays low, so the dummy loads stage 7 like the others and never switches.

The decoder and the detector are the cells described above, with Metal3 columns kept free in them for the wires from outside (the decoder's outputs downwards, the detector's inputs and clk). Each block keeps its own NWell and substrate tie rings. The substrate rings of the two lines are joined across the axis by a Metal3 column at each end, and those of the decoder and the detector by Metal1 straps across the gaps. A vdd rail of Metal2, 0.6 um wide, runs above and below the comparator, and the two are joined at both ends. The vdd port is labelled on Metal3 halfway down the join at the input end, so that the supply reaches both rails through the same length of Metal3. Each line's NWell ring is tied to its rail at both of its ends, and those of the decoder and the detector at one. The ports, linep, linen, tapp1 to tapp7 and tapn1 to tapn7 are labelled on their Metal2 tracks in the top cell. tests/test_views.py holds the Activ, GatPoly, Cont, pSD, NWell and Via1 of the lines against their mirror image about the axis, and checks that each of these names is labelled once.

The imbalance of the lines is read as a residue at each tap, half the difference between the p line's lead at +10 mV and the n line's at −10 mV, averaged over the function bench's ±10 mV cycles in which both lines reach that tap. On the comparator of commit fec1982 (the function bench's run named in Function of tdc_comparator, at 100 ps) it is 1.0 ps at tt, 1.1 ps at ss_cold and 0.7 ps at ff_hot at tap 1, 0.2 mV to 0.6 mV at the input in mode 1, and 0.9 ps, 1.7 ps and 1.5 ps at tap 7.

Each tap runs from its stage to the multiplexer at the far end on a track of the nmos channel only, with a short track of the pmos channel and a link at its stage and at the multiplexer (the row generator's split nets). In design/wiring.json (extracted from the layout with mst 2.55 um, mn2 0.76 um and mcl 1.09 um, drawn before the last sizing, Sizing) the wiring of tapp1 is 46 fF and that of tapp7 22 fF (34.9 fF on average), against 0.9 fF on out of the delay_stage cell, and node a of a stage carries 12.3 fF to 13.9 fF (13.0 fF on average) against 3.5 fF. `make wiring` writes these figures, with those of every internal net of the multiplexers and the detector, to design/wiring.json, and the sizing counts them (Laws and calibration).

## Laws and calibration

The sizing laws are written in sympy in gougeline/engine/laws.py: the gain, the time difference N · A_t · ΔV_in between the lines, the decision delay N · t_stage + t_mux + t_pd, the energy N · E_pair + E_fixed with E_pair one stage of each line, the input noise of the starving devices v_n = v_stage · √(2/N), the input noise of every device v_all = √(2N · σ_t,stage² + 2 · σ_t,mux²) / (N · A_t), the offset sigma √((2/N) · σ_stage² + (σ_t / (N · A_t))²) with the detector's time offset σ_t, and F_max = 1 / (2 · max(t_d + t_w, t_reset)) for the 50 % clock. T_w = C_L · (vdd − V_M) / I_D is the window in which node a falls to the second inverter's switching point.

ΔV_in = vinp − vinn in every law, bench and row. Each starving gate sits at V_com ± ΔV_in/2, so a law written for the deviation of one gate uses ΔV_in/2. With A_t the delay change of one stage per volt at its gate, the time difference between the lines is N · A_t · ΔV_in. The N stages of each line add independent jitter and mismatch, so the two lines together give √(2N) · A_t · v_stage. Referred to the input, the noise and the offset sigma of a line pair are

v_n(N) = v_stage · √(2/N), σ_os(N) = σ_stage · √(2/N).

The detector's time offset is referred to the input through the line's total delay slope N · A_t, with N counted once. Equations (3) and (4) of the paper (Sections IV.B and IV.C) take ΔV_in at each gate, which gives half these values. A noise or offset row judged with that law would pass at twice its limit.

The noise of every device is counted as delay noise. σ_t,stage is the rms delay noise of one stage from all of its devices, and σ_t,mux that of one multiplexer from all of its own. A decision in mode N passes 2N stages and two multiplexers, whose noise adds independently, and the time difference is referred to the input through N · A_t, so

v_all(N) = √(2N · σ_t,stage² + 2 · σ_t,mux²) / (N · A_t).

With mst's noise alone, σ_t,stage = A_t · v_stage and σ_t,mux = 0, and v_all is v_n. The sizing judges noise_m7 and predicts the noise of every mode (noise_uv) by v_all (laws.comparator_noise). v_n stays in the design file as starving_noise_uv, the figure that the trnoise bench measures, since its source stands for mst's noise alone (Noise of tdc_comparator).

The noise of one stage at its own gate is v_stage = √(S_v / (2 · T_n)), with S_v the single-sided density of mst's noise referred to its gate. T_n = (∫h)² / ∫h² is the stage's noise window, where h(t) is the sensitivity of the stage delay to its gate voltage at time t. A white gate noise moves the delay with the variance (S_v / 2) · ∫h², which is that of the noise averaged over T_n and referred through A_t = ∫h. A sensitivity that is flat over node a's fall would give T_n = T_w. The measured sensitivity is longer and rounder, and T_n is 1.34 to 1.56 times T_w at the present sizes.

gougeline/engine/calibration.py characterises the devices and the stage per corner at schematic level, through spicelib. It runs DC sweeps of every device size of delay_stage and of the starving device at 1 um width and each length the sizing may choose (0.5, 0.75, 1, 1.5 and 2 um) for I_D, g_m, g_ds, C_gg with the overlaps and V_th (from the steepest slope of √I_D), and of mp2 and mn2 with gate on drain for the second inverter's ratio. The second inverter's transfer gives V_M. One stage between a driving and a loading stage at vin = 0.595 V and 0.605 V gives t_stage, the window T_w from the input's edge to node a's fall through V_M, the reset delay, A_t and the supply energy, with the drawn wiring of design/wiring.json on node a (13.0 fF) and on every output (34.9 fF). .noise on one stage held at its switching point gives S_v of the starving device. For the noise run the pull-up of the first inverter gets a gate of its own and four times its width, biased so that node a sits at V_M while in stays high, because with in on both gates mst would sit in triode there. S_v agrees with 4kT · (2/3) / g_m at the same operating point within 5 % (tests/test_calibration.py).

T_n comes from the same stage at vin = 0.6 V with a tstep of 5 ps (sensitivity_deck, noise_window and stage_noise_window). A reference run gives the stage delay. Fourteen more runs each raise the stage's own gate by 10 mV for one of fourteen contiguous pulses, each an eighth of the delay wide, from half a delay before the input's edge to a quarter of a delay past the output's. Each pulse's change of the delay, over its height and width, is one sample of h. The calibration refuses a ∫h more than 5 % off the A_t of the two-input runs. The sizing takes T_n at the calibrated sizes and scales it with T_w about them. Each run has its own folder under build/calibration and is kept until its deck or the kit's model files change.

The delay noise of every device of the stage comes from gougeline/engine/stagenoise.py, which the calibration runs at every round and corner. It applies the noise bench's impulse method (Noise of tdc_comparator) at schematic level to a chain of four stages (driving stage, stage under test, loading stage and one more) at vin = 0.6 V, with the drawn wiring on node a of each stage (13.0 fF) and on every output (34.9 fF), at a tstep of 20 ps. A noiseless reference run saves each device's PSP densities. Charges of 1 fC on a, n1 and n2 of the stage under test, timed at its output, and on its output, timed at the next stage's, are placed a quarter of the stage delay apart and give each net's sensitivity. The charges on one net run in one ngspice session, each after alterparam and reset, since separate runs spent most of their time starting ngspice. Each device's thermal and flicker variance of the delay is kept by role, and the sessions are cached like the other runs. The sizing scales each variance to nearby sizes (sizing.StageModel.stage_variance): mst, mnin and men with mst's law (A_t · v_stage), and mst's flicker noise with A_t² over its gate area; mpu and mkp, which leave their reset noise on node a, as k·T·C_L/I_D²; mp2 and mn2 as a threshold noise seen through node a's slope, (C_L/I_D)², over the device's own width. mcl has both ends on vss and adds nothing.

gougeline/engine/fixedpath.py simulates the two multiplexers, the detector and the decoder at schematic level in mode 1, with tapp1 and tapn1 driven by linear ramps 0.5 ns apart, each as long as the calibrated stage's output takes from 10 % to 90 % over 0.8 (0.40 ns at ss_cold to 0.44 ns at ff_hot at the present sizes), and the drawn wiring of design/wiring.json on each of their internal nets and on linep and linen. It gives t_mux (tapp1 to linep), t_pd (linep to outp), E_fixed over one evaluation and one reset (the supply's charge and the charge that the taps deliver into the transmission gates and node m of each multiplexer, which the stages draw from vdd), the reset of linep, linen, outp and outn after clk falls, and the slope of linep at vdd/2, which refers the arbiter's threshold offset to time. σ_stage and σ_t use the kit's mismatch coefficients (A_VT 3.9 mV·um for sg13_lv_nmos, read from sg13g2_moslv_mismatch.lib), with σ_t = √2 · σ_VT of one arbiter nmos over that slope.

The delay noise of the multiplexer comes from the same deck (fixedpath.mux_noise), with the impulse method applied to the p multiplexer in mode 1. The taps are ideal ramps here, so a charge on tapp1 moves nothing and the transmission gate's noise is seen from node m alone. Charges on m, mb and linep, timed at linep and a fifth of the multiplexer's delay apart, give the sensitivities, and the flicker noise is counted up to 1/(2 · t_stage) of the calibrated stage. The sizing runs it in the first round and again at the chosen sizes (Sizing).

The constants of the sized stage are written beside the laws in design/comparator.json by the sizing of commit e630082 and are given below. I_D and g_m/I_D are those of mst at V_GS = 0.6 V and V_DS = vdd/2. C_L is taken from the window as I_D · T_w / (vdd − V_M). It is larger than the capacitance on node a, because the stack's current falls as node a drops and mst's V_DS with it.

| Corner | V_th (V) | I_D (uA) | g_m/I_D (1/V) | V_M (V) | C_L from T_w (fF) | t_stage (ns) | T_w (ns) | T_n (ns) | Reset (ns) | A_t (ps/mV) | E_stage (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.2472 | 66.03 | 5.659 | 0.6539 | 69.06 | 0.8879 | 0.5712 | 0.7996 | 0.7897 | 3.725 | 158.6 |
| ss_cold | 0.3407 | 49.37 | 7.662 | 0.5175 | 73.11 | 1.228 | 0.8329 | 1.115 | 0.9848 | 7.501 | 118.7 |
| ff_hot | 0.119 | 73.53 | 4.158 | 0.8345 | 63.58 | 0.6949 | 0.4198 | 0.6548 | 0.7537 | 2.044 | 221.9 |

| Corner | t_mux (ns) | t_pd (ns) | E_fixed (fJ) | Reset of the fixed path (ns) | σ_stage (mV) | σ_t of the detector (ps) | k_A |
|---|---|---|---|---|---|---|---|
| tt | 0.4151 | 0.2226 | 393.8 | 0.8571 | 2.796 | 0.8586 | 2.09 |
| ss_cold | 0.6446 | 0.3696 | 312.9 | 1.102 | 2.796 | 1.278 | 2.416 |
| ff_hot | 0.3038 | 0.16 | 518.9 | 0.7563 | 2.796 | 0.6411 | 1.722 |

The noise constants follow. S_v and v_stage are those of mst alone (s_v_nv_per_rthz and v_starving_uv). σ_t,stage is the delay noise of every device of the stage at the chosen sizes (stage_noise_fs), and σ_t,mux that of the multiplexer (mux_noise_fs). σ_t,stage / A_t is the stage's noise at its own gate with every device counted (v_stage_uv).

| Corner | S_v (nV/√Hz) | v_stage of mst (uV) | σ_t,stage (fs) | σ_t,mux (fs) | σ_t,stage / A_t (uV) |
|---|---|---|---|---|---|
| tt | 5.621 | 140.6 | 793.4 | 324.8 | 213 |
| ss_cold | 4.953 | 104.9 | 1044 | 604.1 | 139.2 |
| ff_hot | 7.185 | 198.5 | 715.3 | 245.7 | 350 |

The sizing also writes each corner's input source for the trnoise bench, trnoise(NA NT), to predictions.corners.*.noise_source (gougeline/engine/noisesource.py). NT is a tenth of T_w, and NA is chosen so that 2 · NA² · NT equals S_v. ngspice interpolates the source linearly between its samples, so its density is 2 · NA² · NT · sinc⁴(f · NT). gougeline/checks/noisesource.py holds the written sources to their constants and a simulated source's density to that shape.

| Corner | NA (uV) | NT (ps) |
|---|---|---|
| tt | 525.9 | 57.12 |
| ss_cold | 383.8 | 83.29 |
| ff_hot | 784.1 | 41.98 |

The predictions per mode and corner, in design/comparator.json from the same sizing, are below. v_all is noise_uv, the noise of every device, and v_n is starving_noise_uv. t_reset is N times the stage's reset plus that of the fixed path, and F_max takes t_w = 1 ns, the output pulse that the receiving flip-flop is assumed to need.

| Corner | Figure | Mode 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | t_d (ns) | 1.526 | 2.414 | 3.301 | 4.189 | 5.077 | 5.965 | 6.853 |
| tt | E (pJ) | 0.711 | 1.028 | 1.346 | 1.663 | 1.98 | 2.297 | 2.615 |
| tt | v_all (uV) | 325.4 | 221.7 | 178.7 | 153.7 | 136.9 | 124.7 | 115.2 |
| tt | v_n (uV) | 198.8 | 140.6 | 114.8 | 99.39 | 88.9 | 81.15 | 75.13 |
| tt | σ_os (mV) | 3.96 | 2.798 | 2.284 | 1.978 | 1.769 | 1.614 | 1.495 |
| tt | t_reset (ns) | 1.647 | 2.437 | 3.226 | 4.016 | 4.806 | 5.596 | 6.385 |
| tt | F_max (MHz) | 198 | 146.5 | 116.2 | 96.35 | 82.27 | 71.78 | 63.67 |
| ss_cold | t_d (ns) | 2.242 | 3.47 | 4.698 | 5.926 | 7.153 | 8.381 | 9.609 |
| ss_cold | E (pJ) | 0.5502 | 0.7875 | 1.025 | 1.262 | 1.499 | 1.737 | 1.974 |
| ss_cold | v_all (uV) | 227.5 | 150.4 | 119.9 | 102.5 | 90.97 | 82.6 | 76.19 |
| ss_cold | v_n (uV) | 148.3 | 104.9 | 85.62 | 74.15 | 66.32 | 60.55 | 56.05 |
| ss_cold | σ_os (mV) | 3.957 | 2.797 | 2.283 | 1.977 | 1.768 | 1.614 | 1.494 |
| ss_cold | t_reset (ns) | 2.087 | 3.072 | 4.057 | 5.042 | 6.026 | 7.011 | 7.996 |
| ss_cold | F_max (MHz) | 154.2 | 111.9 | 87.75 | 72.2 | 61.32 | 53.3 | 47.13 |
| ff_hot | t_d (ns) | 1.159 | 1.854 | 2.549 | 3.244 | 3.938 | 4.633 | 5.328 |
| ff_hot | E (pJ) | 0.9626 | 1.406 | 1.85 | 2.294 | 2.737 | 3.181 | 3.625 |
| ff_hot | v_all (uV) | 523.4 | 360.2 | 291.3 | 251.1 | 224 | 204 | 188.6 |
| ff_hot | v_n (uV) | 280.8 | 198.5 | 162.1 | 140.4 | 125.6 | 114.6 | 106.1 |
| ff_hot | σ_os (mV) | 3.966 | 2.8 | 2.285 | 1.978 | 1.769 | 1.615 | 1.495 |
| ff_hot | t_reset (ns) | 1.51 | 2.264 | 3.018 | 3.771 | 4.525 | 5.279 | 6.032 |
| ff_hot | F_max (MHz) | 231.6 | 175.2 | 140.9 | 117.8 | 101.2 | 88.76 | 79.01 |

F_max is lowest in mode 7 at ss_cold, 47.13 MHz, where the high phase must hold t_d + t_w = 10.61 ns. Mode 1 at ff_hot predicts 523.4 uV of noise, against the 300 uV of the stretch row noise_m1.

## Benches

signoff runs the benches of tdc_comparator at tt (1.2 V, 27 °C), ss_cold (1.08 V, −40 °C) and ff_hot (1.32 V, 125 °C), on the netlist described below. Every bench is a command. The decks of the function, decision and modes benches are written into benches/ by `python -m gougeline benches` from gougeline/benches/, and gougeline/benches/deckrun.py runs each on the reduced netlist and then its post script, which prints its figures. The noise, offset, reset, kickback and offset_drift benches write their decks for SIGNOFF_CORNER from design/comparator.json into the run folder and run them. The rows are those of signoff/comparator.limits.toml and signoff/comparator.toml.

| Bench | Source | Runs at each corner | Step | Measures | Rows |
|---|---|---|---|---|---|
| function | benches/function.sp, gougeline/benches/function.py | one sequence of 21 cycles | 100 ps | wrong, missing or early decisions, modes that did not take effect, and outputs high while clk is low | function_errors, outputs_in_reset |
| decision | benches/decision.sp, gougeline/benches/decision.py | two mode-1 cycles at ±1 mV | 20 ps | decision time from clk to the correct output | decision_m1 |
| modes | benches/modes.sp, gougeline/benches/modes.py | 14 cycles, modes 1 to 7 at ±10 mV | 100 ps | delay and energy of each mode against the predictions | energy_m7, delay_prediction, energy_prediction |
| noise | `python3 -m gougeline.benches.devicenoise` | operating points with clk low in modes 7 and 1, a noiseless run in each, two mode-7 runs at ±10 mV, 52 charge impulses on the stage's nets and 49 on the multiplexer's | 20 ps | input noise of modes 1 to 7 from every device of one stage and one multiplexer, by impulse sensitivity | noise_m7, noise_prediction, noise_m1 (stretch) |
| offset_m7 | `python3 -m gougeline.benches.offset --mode 7` | 40 mismatch samples, one run at 0 mV each | 40 ps | mode-7 offset of each sample | offset_m7 (tt), offset_m7_extremes (ss_cold, ff_hot), offset_sigma_m7 (stretch) |
| offset_m1 | `python3 -m gougeline.benches.offset --mode 1` | 40 mismatch samples at tt, runs at +10 mV and −10 mV each | 40 ps | mode-1 offset of each sample | offset_sigma_m1 (stretch) |
| reset | `python3 -m gougeline.benches.reset` | modes 7 and 0, one decision each, then clk low for 1.3 times the predicted reset and 10 ns | 100 ps, gear | current from vdd over the last 5 ns of the low phase, against the operating point with clk low | reset_current (stretch) |
| kickback | `python3 -m gougeline.benches.kickback` | one mode-7 decision and its reset at +10 mV and −10 mV, each input through 10 kΩ | 40 ps | largest excursion of vinp − vinn from the sources' difference | kickback (stretch) |
| offset_drift | `python3 -m gougeline.benches.driftbench` | 10 mismatch samples, mode 7 at V_com of 0.4, 0.6 and 0.8 V | chosen up to 1 ns at 0.4 V, 30 ps at 0.6 V, 20 ps at 0.8 V | largest change of each sample's offset across the three V_com | offset_drift (tt), offset_drift_extremes (ss_cold, ff_hot), both stretch |

The goal offset_sigma_ratio is offset_sigma_m1 over offset_sigma_m7, at least 1.8. The faults check runs the modes bench with the ctl swap and offset_m7 at tt with the quarter-width fault (Modes of tdc_comparator, Offset of tdc_comparator). The area row takes tdc_comparator.area_um2 from the layout.

### Netlist of the benches

Every bench first reduces the netlist that signoff gives it in SIGNOFF_NETLIST, signoff's RC extraction of tdc_comparator, with gougeline/parasitics.py into reduced.spice in the run's folder, and simulates that. The decks of the function, decision and modes benches run the same way through gougeline/benches/deckrun.py, which includes signoff's header and the reduced netlist after the deck's title line. Each run reduces its own copy, so a faulted layout is reduced as it was drawn. signoff's `extracted` setting cannot serve here, because `signoff extract` refuses a layout that does not match its schematic, and the build of every fault that breaks LVS then fails (the two-core CI at f310378).
The reduction treats both lines alike, so that they stay mirror images. It makes three changes:

- The nets that hold still while clk is high (set0 to set2, ctl1 to ctl7, sel0 to sel7, selb1 to selb7 and the decoder's inner nets) become one node each.
- Every bulk terminal on vdd or vss moves to the port.
- Wire nodes that hold no device terminal and no net name, with a time constant under 0.1 ps, are eliminated. The conductances of such a node become a mesh between its neighbours, and its capacitors are shared among them in proportion to the conductances, which keeps the DC resistance and the Elmore delays to first order.

| Netlist | Nodes | Resistors | Capacitance (fF) |
|---|---|---|---|
| Magic's extraction | 1,279 | 2,044 | 1,678.3 |
| reduced | 765 | 1,474 | 1,678.3 |

Merging the supplies too would halve the cost again, but it made the lines 1.5 % faster in the modes bench at tt, so the supply wires to the sources stay as Magic drew them.

`make reduction-case` (gougeline/checks/reductioncase.py) runs the modes bench and four samples of each offset bench at tt on both netlists and writes tests/cases/reduction/comparison.json, which tests/test_reductioncase.py holds. Its gates are 1 % on the delay and the energy of every mode and 0.05 mV on the offset of every sample. The case was written at commit a106853, when the modes deck still ran on signoff's extraction and its reduced run named build/reduced/tdc_comparator.spice as signoff's extracted netlist, with the drift bench's files in the tree. On the reduced netlist the modes bench's delays moved by −0.75 % to +0.68 % and its energies by −0.37 % to +0.26 %. Four samples of offset_m7 moved by 0.032 mV at most, and four of offset_m1 by 0.025 mV at most. The case's first run, at 9ce08a1, missed its gate once: sample 3 of offset_m1 moved by 0.060 mV. Two extractions of the same layout by Magic gave that sample 0.031 mV apart, and the reduced offsets move by as much between extractions, so 0.05 mV in mode 1 (0.15 ps at the lines) lies near the resolution of the 40 ps step. A modes run at tt took 47 s of CPU on the reduced netlist against 83 s on the full one, in 8,910 and 8,765 Newton iterations.

`make step-case` reads Magic's extraction, build/extracted/tdc_comparator.spice, as it is. `make noise-long` gives it to the trnoise bench, which reduces it as the benches do in signoff.

### Clock and steps

The clock of the function, decision and modes benches is written by gougeline/benches/clock.py from the predictions in design/comparator.json, and the header of each deck names the predictions that set its phases. A high phase holds 1.3 times the slowest predicted decision of its mode over the corners, and at least that decision with the receiver's 1 ns pulse after it. After clk falls, set and the inputs wait 1.3 times the slowest predicted reset of the mode just evaluated. clk then waits 4.05 ns where set changed, for the decoder, and 0.2 ns where only the inputs changed. The first clk edge starts 0.2 ns into the record, and the record ends one hold after the last fall. Mode 0 is clocked as mode 7, so that a stage or tap that wrongly fires in power-down has the whole line's time to show and to reset. Every phase is rounded up to 10 ps. tests/test_clock.py fails a phase shorter than the rule, with the cycle named, and holds the committed decks to the predictions.

| Mode | Slowest predicted decision (ns) | High phase (ns) | Slowest predicted reset (ns) | Hold after clk falls (ns) |
|---|---|---|---|---|
| 1 | 2.064 | 3.07 | 2.083 | 2.71 |
| 2 | 3.066 | 4.07 | 2.933 | 3.82 |
| 3 | 4.068 | 5.29 | 3.783 | 4.92 |
| 4 | 5.07 | 6.6 | 4.633 | 6.03 |
| 5 | 6.072 | 7.9 | 5.483 | 7.13 |
| 6 | 7.074 | 9.2 | 6.332 | 8.24 |
| 7 and 0 | 8.076 | 10.5 | 7.182 | 9.34 |

The table is that of the headers of benches/function.sp and benches/modes.sp at commit fec1982, and every slowest prediction is that of ss_cold. The receiver's pulse sets the high phases of modes 1 and 2, and the factor of 1.3 those of modes 3 to 7. The decoder's wait holds the time its slowest output piece on the extracted comparator takes to settle within 10 % of vdd at ss_cold, 4.032 ns after set starts to change (a piece of sel1, from mode 7 to mode 0, in tests/cases/steps/decoder.json, from the comparator of the sizing of commit fec1982). It carries no factor of 1.3, because the 10 % band is itself the margin and the selects are needed only when the taps arrive, a stage delay or more after clk rises. The inputs reach the starving gates through wiring alone and settle within 1 mV 0.104 ns after the start of the function bench's 500 mV step at ss_cold (tests/cases/steps/inputs.json).

Each bench's step was chosen against a 5 ps reference on the extracted comparator (Own checks): 100 ps for the function and modes benches, the step that STEPS in gougeline/checks/steps.py gives them, 20 ps for the decision bench and the noise bench's time differences, and 40 ps for the offset benches (tests/cases/offset). signoff runs the decks with ngspice's KLU solver ([spice] options in signoff/comparator.toml). One mode-7 cycle at tt took 102 s of ngspice CPU at 20 ps with KLU against 8.5 minutes with ngspice's default solver, in a deck of one cycle at +10 mV run by hand on the comparator of commit d0a2369 and not committed.

## Measured figures

The figures of the benches below are of the sizing of commit fec1982, before the sizing of commit e630082, except where a paragraph names a run of the present sizing. The datasheet holds the figures of the present sizing.

The figures of this section, down to the phase detector's, were made at commit fec1982 with PDK_ROOT set, by `.venv/bin/python -m pytest -s tests/test_extracted_stage.py tests/test_extracted_cells.py tests/test_extracted_detector.py` on the views built from that commit (38 passed and 1 expected failure, in 88 s). Each test extracts its cells with `signoff extract signoff/comparator.toml` and prints its figures.

tests/test_extracted_stage.py runs the same calculation as `python -m gougeline characterise` and judges it. Each deck drives the extracted stage from a second extracted stage and loads it with a third, with vin = 0.6 V and ctl high, and the stage under test has a supply of its own. The window runs from in at vdd/2 to node a at V_M, and the delay from in to out at vdd/2, on the rising clock edge. E is the supply charge of the stage under test over one evaluation and one reset, times vdd, and C is C_a + C_out. The cell carries only its own wiring (3.5 fF on node a, 0.9 fF on out), not that of the drawn lines.

| Corner | I_D (uA) | C_a (fF) | C_out (fF) | C_a·(vdd − V_M)/I_D (ns) | Window (ns) | Ratio | Delay (ns) | Reset delay (ns) | E (fJ) | C·vdd² (fJ) | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 74.6 | 25.2 | 2.6 | 0.206 | 0.234 | 1.14 | 0.360 | 0.246 | 53.2 | 40.1 | 1.33 |
| ss_cold | 48.2 | 24.3 | 2.2 | 0.300 | 0.359 | 1.19 | 0.521 | 0.311 | 38.9 | 31.0 | 1.26 |
| ff_hot | 92.5 | 26.5 | 2.8 | 0.165 | 0.171 | 1.03 | 0.278 | 0.232 | 75.5 | 51.0 | 1.48 |

V_M is 0.591 V at tt, 0.484 V at ss_cold and 0.743 V at ff_hot. The test passes a window ratio between 1/√2 and √2 at every corner, so an error of a factor of 2 in either the hand calculation or the measurement leaves the band. With the sized stage the rise of out (mp2 of 1 um) is 31 % to 38 % of the delay, so the test holds the window against the hand calculation and checks that the delay is longer. The hand sizing aimed the cell's delay at 0.5 ns to 1 ns at tt. The sized cell takes 0.360 ns, so tests/test_extracted_stage.py keeps that aim as an expected failure, a listed miss.

The supply energy at ff_hot is 1.48 times C·vdd², and the test passes 0.9 to 2.0. The sizing keeps mn2 at 1 um length (0.75 um wide) to limit the crowbar current of the second inverter, and the energy law counts that current (Sizing).

Reset at the line's input extremes (second review, case 3): the same deck at ss_cold, with a high phase of 120 ns so that the slowest starved edge completes, gave the table below (the test test_reset_does_not_depend_on_the_input_at_ss_cold, in the same run). The reset delay changes by a factor of 1.01 while the starved delay changes 77-fold, so the reset of out does not follow the input. The test passes a spread of at most 1.1.

| vin (V) | Starved delay (ns) | Reset delay (ns) |
|---|---|---|
| 0.35 | 20.169 | 0.312 |
| 0.60 | 0.521 | 0.311 |
| 0.85 | 0.263 | 0.310 |

A stage of 20 ns at vin = 0.35 V means a mode-7 line at that input takes about 140 ns at ss_cold. No row of the specification is judged at that input yet. The modes bench holds its inputs at 0.595 V and 0.605 V, and the lowest line input of any comparator bench is the losing line's 0.475 V in the function bench's ±250 mV cycles, where only the winning line must finish.

The CPU time of one such deck at tt (three extracted stages over 13 ns, ngspice's start-up and model loading included) was 0.34 s to 0.44 s with a tstep of 20 ps and 1.13 s to 1.23 s with 5 ps, over three runs each of `python -m gougeline characterise --corners tt --jobs 1 --tstep 20p` and `--tstep 5p` at commit 36fc93a, on the hand-sized stage. The stage delay agreed to 1 ps between the two steps, and the test runs at 20 ps.

### Tap multiplexer and mode decoder

The figures below are those of tests/test_extracted_cells.py in the run at commit fec1982 (Measured figures). They are the same as at commit 9343008, apart from the CPU times, since neither cell has changed. The test extracts both cells and simulates them at tstep 20 ps (multiplexer) and 50 ps (decoder). Each tap of the multiplexer is driven by a 100 ps ramp, and out is loaded by one inverter of sg13_lv devices at the logic drive size (W 1 um and 2 um, L 0.13 um), in place of the phase detector. t_mux runs from the selected tap's vdd/2 crossing to out's, and the table gives the greatest over the seven selects.

| Corner | t_mux rising (ps) | t_mux falling (ps) | Hand estimate rising (ps) | Hand estimate falling (ps) | Ratio | ngspice CPU (s) |
|---|---|---|---|---|---|---|
| tt | 249.0 | 241.3 | 277.8 | 281.6 | 0.90, 0.86 | 1.39 |
| ss_cold | 416.7 | 409.8 | | | | 1.44 |
| ff_hot | 171.3 | 168.3 | | | | 1.38 |

The hand estimate (gougeline/characterise/mux.py) takes its currents and device capacitances from one operating point with m, mb and out at vdd/2, adds the extracted wiring of each net, and sums three terms. The transmission gate charges m as R_on · C_m, with R_on = (vdd/2)/I taken from the gate's current while its tap sits at the rail and m at vdd/2 (3.39 kΩ rising, 3.51 kΩ falling). Each inverter moves its load by vdd/2 at the current of its switching device with V_GS = vdd, C · vdd/(2 · I_D), and half the length of its input's edge is added in quadrature, t = √(t_step² + (t_ramp/2)²), an empirical rule for a ramp input. The device capacitances include the overlap capacitances, which the kit's PSP model reports apart from cgg, and an inverter's gate-drain overlap counts twice.

| Term at tt, rising | Value |
|---|---|
| C_m, of which wiring | 30.97 fF, 19.70 fF |
| C_mb, of which wiring | 14.00 fF, 5.99 fF |
| C_out, of which wiring | 13.30 fF, 3.19 fF |
| Gate, R_on · C_m | 105.1 ps |
| First inverter, step and with the slope of m | 50.8 ps, 116.8 ps |
| Second inverter, step and with the slope of mb | 23.4 ps, 56.0 ps |

The test passes a ratio of simulated to hand delay between 1/√2 and √2 for each edge. With every input taken as a step, the sum is 179.4 ps rising and 180.1 ps falling, ratios 1.39 and 1.34, so the slopes account for a third of the delay. R_on is taken at the crossing, not with both ends of the gate at vdd/2, where both of its devices are at their weakest, because the tap end of the gate sits at the rail during an edge.

Most of C_m is wiring: node m reaches all fourteen transmission-gate devices and runs the full width of both routing channels, beside the tracks of the taps and selects. The schematic netlist, without that wiring, gave 130.4 ps rising and 128.6 ps falling at tt (commit 9343008). The rising and falling delays differ by 3 %, because the buffer is balanced, so the comparison with the hand estimate would not catch an exchange of the two edges.

At every corner every output of the decoder lay within 0.11 mV of the rail that the architecture's table gives, for all eight codes, against the limit of 10 % of vdd. The decoder's outputs are not loaded in this test, so it says nothing of how fast ctl settles under the lines' load. Each decoder deck took 5.0 s to 7.3 s of ngspice CPU and each multiplexer deck 1.4 s. The hand estimate's operating point took 0.21 s.

### Phase detector

The figures below are those of tests/test_extracted_detector.py in the run at commit fec1982 (Measured figures). They are the same as at commit d0a2369, apart from the CPU times, since the cell has not changed. The test extracts phase_detector and runs one deck per corner at tstep 10 ps through 20 clk periods of 4 ns. clk rises 0.2 ns into each period and falls at 2.2 ns. The earlier input rises at 0.8 ns and the later one by the separation after it, each as a 50 ps ramp, and both fall at 2.6 ns, or 0.6 ns apart in the reset cycles. Each output is loaded by one inverter of the logic drive size (W 1 um and 2 um, L 0.13 um). Delays run between vdd/2 crossings.

t_pd is the delay from the earlier input to its output with the other input 100 ps behind, where the arbiter has locked before the later edge arrives. The hand estimate (gougeline/characterise/detector.py) follows the multiplexer's: currents and device capacitances of the p half's path from one operating point with inp high, inn low, clk high and every node of the path at vdd/2, the extracted wiring of each node added, each node moved by vdd/2 at its drive current, and half of the input's edge added in quadrature (the 50 ps input ramp for the arbiter). The filter's drive is its pmos fed through the n half's two arbiter pull-ups.

| Corner | t_pd, inp first (ps) | t_pd, inn first (ps) | Hand estimate (ps) | Ratio | Decided in both orders down to (ps) | ngspice CPU (s) |
|---|---|---|---|---|---|---|
| tt | 233.1 | 232.7 | 207.6 | 1.12 | 0.2 | 10.37 |
| ss_cold | 385.3 | 384.7 | | | 0.5 | 8.69 |
| ff_hot | 168.1 | 167.9 | | | 0.2 | 8.58 |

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

The smallest separation that the extracted detector decides correctly in both orders, with every larger one, is 0.2 ps at tt and ff_hot and 0.5 ps at ss_cold. Below that inn wins or the arbiter is still metastable when clk falls (1.4 ns after the inputs rise), and inputs that rise together give outn at every corner. This systematic preference for inn, between 0.1 ps and 0.2 ps at tt and ff_hot, comes from the crossing of qp and qn between the halves (Layout). At ss_cold 1 mV of ΔV_in puts the lines 5.0 ps apart in mode 1 by the laws (A_t, Laws and calibration), many times the preference. The arbiter's device mismatch is not simulated here. At ss_cold a decision of 1 ps takes 0.97 ns from the later input.

| Corner | Losing output, highest (mV) | Both outputs at once, highest (mV) | Either output while clk is low, highest (mV) | Inputs rising together | Arbiter decided again in reset |
|---|---|---|---|---|---|
| tt | 4.2 | 4.2 | 6.0 | outn after 516 ps | 2 of 4 cycles |
| ss_cold | 4.4 | 4.4 | 17.9 | outn after 1290 ps | 2 of 4 cycles |
| ff_hot | 5.3 | 5.3 | 8.1 | outn after 341 ps | 2 of 4 cycles |

The levels are the greatest over all 20 periods, and the test fails any above 10 % of vdd. The low-clk window starts 0.3 ns after clk falls, once the outputs' own fall is over, and ends as clk rises again. In the two reset cycles where the winning input falls first, the other arbiter output fell below vdd/2 while clk was low, the second decision of the second review's case 2, and neither output rose. The test checks that this second decision happened, so that the case is exercised. The detector is driven by ideal ramps, not by the multiplexers, and the arbiter's mismatch is not simulated.

### Function of tdc_comparator

The function bench (benches/function.sp, written by `python -m gougeline benches`) drives the extracted tdc_comparator through 21 cycles around V_com = 0.6 V: every mode from 1 to 7 at ΔV_in = +10 mV and then −10 mV, mode 0, mode 7 and mode 1 again in the other order, and mode 7 at +250 mV and then at −250 mV. set[2:0] and the inputs change only while clk is low, so every change of mode takes effect in the next cycle. Each output drives one inverter of the logic drive size. The counter (gougeline/benches/function.py) reads the deck's waveforms and counts the cycles with a missing or wrong decision, an output that rises before linep or linen, a tap N of either line that does not rise in mode N, a tap N + 1 that does, anything rising in mode 0, or a line or tap still high when clk rises again (function_errors), and the cycles in which either output stands above vdd/2 from 0.5 ns after clk falls until it rises again (outputs_in_reset). In the ±250 mV cycles only the winning line must reach tap 7 before clk falls, because the losing line's input is 0.475 V. The rows function_errors and outputs_in_reset of signoff/comparator.toml hold both at 0. An output that rises before linep or linen is counted because behind the clk gates a stale arbiter state shows one gate delay after clk rises, before either line has risen (third review, finding 4). The step from +250 mV to −250 mV between two mode-7 cycles tests that the second decision follows the new sign (second review, case 3).

The deck simulates 331.1 ns at a tstep of 100 ps. Against a 5 ps reference that step keeps the winner of the finding-5 cycle, with its lines within a quarter of their difference (Own checks).

`signoff sim signoff/comparator.toml function` on the tree of commit fec1982, with the extracted netlist, gave the table below (post.log and the Total iterations line of run.log in build/signoff/comparator.sim.function/spec/function/ for each corner).

| Corner | function_errors | outputs_in_reset | Slowest decision, mode 7 at 10 mV (ns) | Slowest reset (ns) | Newton iterations |
|---|---|---|---|---|---|
| tt | 0 | 0 | 5.455 | 5.317 | 13,520 |
| ss_cold | 0 | 0 | 8.174 | 6.939 | 13,732 |
| ff_hot | 0 | 0 | 4.185 | 4.925 | 13,142 |

The slowest reset is the time from clk falling until the last line or tap has fallen below vdd/2, which in mode 7 is the seventh tap. Read from the same records with the counter's functions, the decisions at ±250 mV took 4.34 ns and 4.35 ns at tt, 6.36 ns and 6.35 ns at ss_cold and 3.47 ns and 3.45 ns at ff_hot, since the winning line runs at 0.725 V. The phases are tightest in mode 1 at ss_cold. There the correct output rose up to 2.57 ns after clk, 0.50 ns before clk fell, which is half the receiver's pulse (fourth review, finding 5), and the lines and taps had reset 1.91 ns after clk fell, 0.75 ns before set and the inputs changed. In mode 7 at ss_cold the decision left 2.33 ns of the high phase and the reset 2.35 ns of the hold.

Against the sizing's predictions (design/comparator.json at commit fec1982), the decision of mode 7 at 10 mV, measured from clk's crossing, took 5.455 ns against 5.431 ns predicted at tt, 8.174 ns against 8.076 ns at ss_cold and 4.185 ns against 4.233 ns at ff_hot. Mode 1 takes 21 % to 24 % more than predicted (Modes of tdc_comparator). In mode 1 at tt, in the first cycle, tapp1 rose 0.75 ns after clk's crossing, linep 0.55 ns later and outp 0.35 ns after that, against t_stage 0.684 ns, t_mux 0.422 ns and t_pd 0.223 ns. Most of the excess is in the multiplexer and the detector. The fixed path's characterisation drives tapp1 with the calibrated stage's edge (0.35 ns from 10 % to 90 % at tt), while in mode 1 the drawn tapp1, which drives node m through the selected gate, rose in 0.76 ns at tt, 1.04 ns at ss_cold and 0.62 ns at ff_hot. These rise times are read from the records at the 100 ps step, with seven to twelve points on each edge. The modes bench holds the predictions to 30 %.

### Decision of tdc_comparator

The decision bench (benches/decision.sp, written by `python -m gougeline benches` from gougeline/benches/decision.py) runs the extracted tdc_comparator in mode 1 for two cycles, at ΔV_in = +1 mV and then −1 mV, with a tstep of 20 ps, since the lines are only 1.3 ps to 5.0 ps apart there by the predictions. At 20 ps a mode-7 cycle at 1 mV kept the lines' time difference within 0.2 ps of a 5 ps run and the decision within 5 ps (Own checks). The clock follows the rule of the function bench, except that the high phase is the larger of 1.3 times the 5 ns limit of decision_m1 (6.5 ns) and the rule's 3.07 ns for mode 1, so that a decision which misses the row is measured rather than cut off. clk rises at 0.2 ns and at 9.61 ns, for 6.5 ns each time. The inputs change 2.71 ns after the first fall, 1.3 times the slowest predicted mode-1 reset (2.083 ns at ss_cold), and clk rises 0.2 ns later. The deck simulates 18.82 ns. The post script prints tdec_ns for each cycle, from clk at vdd/2 to the correct output at vdd/2. It prints nan for a cycle in which the correct output did not rise, the other one did, an output rose before either line, or an output stood above vdd/2 from 0.5 ns after clk fell until the next rise or the end of the record. decision_m1 judges every value printed.

`signoff sim signoff/comparator.toml decision` on the tree of commit fec1982, with the extracted netlist, gave the table below (post.log and the Total iterations line of run.log in build/signoff/comparator.sim.decision/spec/decision/ for each corner).

| Corner | +1 mV (ns) | −1 mV (ns) | Newton iterations |
|---|---|---|---|
| tt | 1.737 | 1.724 | 2,740 |
| ss_cold | 2.868 | 2.833 | 2,752 |
| ff_hot | 1.273 | 1.255 | 2,527 |

decision_m1 holds at every corner, 2.868 ns at ss_cold against the 5 ns limit (43 % margin) and 2.064 ns predicted, with margins of 65 % at tt and 75 % at ff_hot. The −1 mV cycle decides faster than the +1 mV cycle at every corner, by 13 ps at tt, 35 ps at ss_cold and 18 ps at ff_hot.

### Modes of tdc_comparator

The modes bench (benches/modes.sp, from gougeline/benches/modes.py) runs the extracted tdc_comparator through modes 1 to 7, each at ΔV_in = +10 mV and then −10 mV, with a tstep of 100 ps and the clock of the function bench (Function of tdc_comparator). Its 14 cycles take 203.54 ns. The output loads have a supply of their own, so that the current of vdd is the comparator's. The post script reads each cycle's delay from clk at vdd/2 to the correct output at vdd/2, and its energy as vdd times the charge from 0.1 ns before clk crosses vdd/2 to the next change of set and the inputs, or to the end of the record after the last cycle. The window thus holds one evaluation and one reset and leaves out the decoder's switching. It spans 5.8 ns in mode 1 and 19.9 ns in mode 7. Each mode's delay and energy are the means of its two cycles, and a cycle that fails as in the decision bench makes its mode nan. It prints delay_ns, energy_pj, delay_error_pct and energy_error_pct once per mode in mode order, and energy_m7_pj, with the predictions of design/comparator.json for SIGNOFF_CORNER.

`signoff sim signoff/comparator.toml modes` on the tree of commit fec1982, with the extracted netlist, gave the table below (post.log in build/signoff/comparator.sim.modes/spec/modes/ for each corner). The predictions are those of design/comparator.json at commit fec1982, and the errors are those that the post script printed. The runs took 8,674 Newton iterations at tt, 8,867 at ss_cold and 8,396 at ff_hot, 25,937 in all. In the two-core .ci/run at commit 0f053a0 the deck took 26,042, 42 over the modes share of 26,000 in gougeline/checks/budget.toml (Simulation cost), so `make cost` fails on the share, a listed miss (unbuilt:cost:modes-within-line). What was tried against it is in Review of the plan, Found while sizing, finding 17.

| Corner | Figure | Mode 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | t_d predicted (ns) | 1.328 | 2.012 | 2.696 | 3.38 | 4.064 | 4.747 | 5.431 |
| tt | t_d simulated (ns) | 1.633 | 2.271 | 2.921 | 3.553 | 4.204 | 4.831 | 5.448 |
| tt | error (%) | +23.0 | +12.9 | +8.4 | +5.1 | +3.4 | +1.8 | +0.3 |
| tt | E predicted (pJ) | 0.6369 | 0.88 | 1.123 | 1.366 | 1.609 | 1.852 | 2.095 |
| tt | E simulated (pJ) | 0.6742 | 0.8995 | 1.139 | 1.37 | 1.596 | 1.827 | 2.039 |
| tt | error (%) | +5.9 | +2.2 | +1.5 | +0.3 | −0.8 | −1.3 | −2.7 |
| ss_cold | t_d predicted (ns) | 2.064 | 3.066 | 4.068 | 5.07 | 6.072 | 7.074 | 8.076 |
| ss_cold | t_d simulated (ns) | 2.553 | 3.495 | 4.465 | 5.398 | 6.341 | 7.283 | 8.172 |
| ss_cold | error (%) | +23.7 | +14.0 | +9.8 | +6.5 | +4.4 | +3.0 | +1.2 |
| ss_cold | E predicted (pJ) | 0.5 | 0.6871 | 0.8743 | 1.061 | 1.249 | 1.436 | 1.623 |
| ss_cold | E simulated (pJ) | 0.5276 | 0.7109 | 0.9068 | 1.087 | 1.268 | 1.446 | 1.611 |
| ss_cold | error (%) | +5.5 | +3.5 | +3.7 | +2.4 | +1.5 | +0.7 | −0.8 |
| ff_hot | t_d predicted (ns) | 0.9969 | 1.536 | 2.076 | 2.615 | 3.154 | 3.693 | 4.233 |
| ff_hot | t_d simulated (ns) | 1.209 | 1.702 | 2.199 | 2.693 | 3.192 | 3.693 | 4.18 |
| ff_hot | error (%) | +21.3 | +10.8 | +5.9 | +3.0 | +1.2 | +0.0 | −1.2 |
| ff_hot | E predicted (pJ) | 0.848 | 1.178 | 1.509 | 1.839 | 2.169 | 2.5 | 2.83 |
| ff_hot | E simulated (pJ) | 0.9172 | 1.223 | 1.556 | 1.853 | 2.154 | 2.459 | 2.761 |
| ff_hot | error (%) | +8.2 | +3.8 | +3.1 | +0.8 | −0.7 | −1.6 | −2.4 |

energy_m7 is 2.039 pJ at tt, 1.611 pJ at ss_cold and 2.761 pJ at ff_hot, against the 5 pJ limit (45 % margin at ff_hot). delay_error_pct runs from +0.31 % to +22.99 % at tt, from +1.20 % to +23.68 % at ss_cold and from −1.25 % to +21.28 % at ff_hot. energy_error_pct runs from −2.67 % to +5.85 %, from −0.76 % to +5.51 % and from −2.43 % to +8.16 %. delay_prediction and energy_prediction therefore hold within ±30 % at every corner. The largest errors are in mode 1, where the fixed path's share is largest. The fixed path is simulated at schematic level with lumped wiring, and the drawn taps rise more slowly than the calibrated stage's output (Function of tdc_comparator).

The ctl swap fault (tests/faults/ctl_swap.patch) swaps ctl[3] and ctl[5] where the connectivity joins the lines to the decoder. Since the comparator's drawer lands each line port on the track of the net that the connectivity names, the layout carries the swap too. Modes 3 and 4 then stop at stage 3 and print nan, which fails delay_prediction. In the run of .ci/run at commit 843cbc7 under `taskset -c 0,1` the faults check caught it that way at tt, ss_cold and ff_hot, and the other modes' delay_error_pct ran from −1.2 % to +23.6 %. In the two-core .ci/run at commit 0f053a0 the faulted modes bench took 8,054, 8,214 and 7,918 Newton iterations, 24,186 against its line of 25,000 (Simulation cost).

### Noise of tdc_comparator

The noise bench is a command bench (gougeline/benches/devicenoise.py, `command = "python3 -m gougeline.benches.devicenoise"` in signoff/comparator.toml). signoff runs it once per corner, and it writes its decks for SIGNOFF_CORNER from design/comparator.json into the run folder and simulates the reduced netlist (Netlist of the benches). It simulates no noise source. It counts the thermal and flicker noise of every device of stage 2 of the p line and of the p line's multiplexer, each weighted along a noiseless decision by the sensitivity of a crossing to a charge on the device's nets. Stage 2 stands for all 2N stages of mode N, and the p multiplexer for both multiplexers. The detector's noise is not counted.

In each of modes 7 and 1 a first deck finds the operating point with clk low, and its node voltages become a .nodeset for the other decks. A noiseless reference run at ΔV_in = +1 mV raises clk once at 0.1 ns and stops when the observed net has risen through vdd/2, tap 3 of the p line in mode 7 and linep in mode 1. It saves each device's PSP densities along the decision (sid and sidedge for the thermal noise, sfl and sfledge for the flicker noise) and its g_m. Two more noiseless runs in mode 7, at ΔV_in = +10 mV and −10 mV and stopped once both lines have reached tap 7, give the gain of every tap. The impulse runs follow, in one ngspice session per mode. Each puts a charge of 1 fC (a triangle 4 ps wide) on one net at one time, and one run without a charge serves as the baseline of each observed net. The stage's nets a, n1 and n2 are timed at tap 2 and its output tapp2 at tap 3, with impulses a sixth of the stage delay apart from three quarters of a stage delay before tap 1 rises up to the observed crossing. The multiplexer's nets tapp1, m, mb and linep are timed at linep, with impulses a fifth of the multiplexer's delay apart from 1.25 of its delays before tapp1 rises. No impulse is placed before clk rises. The shift of the crossing over the charge is one sample of the net's sensitivity h(t). Every run takes a tstep of 20 ps.

A noise current of density S(t) that flows from a device's drain to its source moves the crossing by ∫ i(t) · (h_s − h_d) dt. The device's thermal noise (sid and sidedge) thus gives the variance (S/2) · ∫(h_d − h_s)² dt. Its flicker noise, slow against one decision, acts as a quasi-static current of density sfl/f between 1 Hz and f_hi = 1/(2 · t_stage), which gives ln(f_hi / 1 Hz) · (∫√sfl · (h_d − h_s) dt)² for each of sfl and sfledge. A sensitivity that has not fallen below a tenth of its peak at the first impulse must grow towards the second. It is then continued before the first impulse as an exponential, at the density of that time, and one that does not grow there fails the bench. Mode N is √(2N · σ_t,stage² + 2 · σ_t,mux²) over the gain of tap N, as v_all (Laws and calibration). The bench is deterministic, so its figures carry no standard error and repeat from run to run.

The bench prints noise_m7_uv and noise_m1_uv, and noise_uv and noise_error_pct for modes 1 to 7 against noise_uv of design/comparator.json. It then prints the tap gains, the thermal part alone in modes 7 and 1, mst's thermal part alone in mode 7 (starving_m7_uv), the port-source figure of mode 7 (port_source_m7_uv, mst's g_m² weighted by the density 2 · NA² · NT of the trnoise source), the thermal and flicker jitter of the stage and of the multiplexer, and each device's. It exits non-zero when a record is missing or garbled, a net or a device of the signal path is missing from the netlist, or the crossings of a reference run come out of order.

The signoff run of the working tree after commit 0a83d90 (signoff run signoff/comparator.toml on all cores) gave the figures below, from the noise bench's command.log of each corner. The predictions and errors are those of design/comparator.json.

| Corner | Figure | Mode 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | noise (uV) | 319.5 | 224.3 | 183.1 | 158.4 | 142.3 | 130.5 | 119.8 |
| tt | predicted (uV) | 325.4 | 221.7 | 178.7 | 153.7 | 136.9 | 124.7 | 115.2 |
| tt | error (%) | −1.8 | +1.2 | +2.5 | +3.1 | +3.9 | +4.7 | +4.0 |
| tt | tap gain (ps/mV) | 3.9 | 7.536 | 11.15 | 14.77 | 18.29 | 21.78 | 25.56 |
| ss_cold | noise (uV) | 267.7 | 184 | 148.7 | 127.7 | 114 | 103.9 | 95.31 |
| ss_cold | predicted (uV) | 227.5 | 150.4 | 119.9 | 102.5 | 90.97 | 82.6 | 76.19 |
| ss_cold | error (%) | +17.7 | +22.3 | +24.0 | +24.6 | +25.3 | +25.8 | +25.1 |
| ss_cold | tap gain (ps/mV) | 7.611 | 14.88 | 22.15 | 29.51 | 36.75 | 43.99 | 51.68 |
| ff_hot | noise (uV) | 497.9 | 359.8 | 295.8 | 257.5 | 232.4 | 214 | 196.5 |
| ff_hot | predicted (uV) | 523.4 | 360.2 | 291.3 | 251.1 | 224 | 204 | 188.6 |
| ff_hot | error (%) | −4.9 | −0.1 | +1.5 | +2.5 | +3.8 | +4.9 | +4.2 |
| ff_hot | tap gain (ps/mV) | 2.206 | 4.192 | 6.182 | 8.158 | 10.08 | 11.96 | 14.05 |

noise_m7 is 119.8, 95.31 and 196.5 uV at tt, ss_cold and ff_hot, so the row fails at ff_hot against its 150 uV, as the sizing predicted (188.6 uV), and stays listed in signoff/pending (comparator:spec:noise_m7). The stretch row noise_m1 reads 319.5, 267.7 and 497.9 uV against 300 uV and misses at tt and ff_hot (unbuilt:stretch:noise_m1-at-ff_hot). The run judged noise_prediction against the design file that it read, whose noise predictions differ from the present ones by up to 7 % (mode 1 at ff_hot, 560.0 uV), and printed noise_error_pct from −11.09 % to +25.95 %, within the row's ±30 %. Against the present predictions the bench reads −4.9 % to +4.9 % at tt and ff_hot and +17.7 % to +25.8 % at ss_cold. The stage delay lies within 2.3 % of t_stage, tap 7's gain within 2.0 % of the predicted mode-7 gain and tap 1's within 8 %. At ss_cold the stage's jitter is 24 % over the calibration's, and mst gives 82 % of its variance there. port_source_m7_uv reads 27 % over v_n there (70.94 uV against 56.05 uV in mode 7), while it lies within 1 % of v_n at tt and ff_hot. The cause of that difference at ss_cold was not studied.

The table below gives each device's delay jitter, thermal and flicker apart, in fs. The twelve devices of the unselected transmission gates and mhold add 3.8 fs or less together. σ_t,stage and σ_t,mux below combine the thermal and flicker parts.

| Part | Device | tt thermal | tt flicker | ss_cold thermal | ss_cold flicker | ff_hot thermal | ff_hot flicker |
|---|---|---|---|---|---|---|---|
| stage | mst | 610.5 | 185.7 | 1106.4 | 387.4 | 499.1 | 121.1 |
| stage | mpu | 355.2 | 23.1 | 425.3 | 26.6 | 378.4 | 31.1 |
| stage | mp2 | 214.3 | 233.7 | 205.4 | 224.1 | 223.5 | 244.6 |
| stage | mnin | 92.8 | 41.3 | 127.5 | 59.4 | 65.7 | 33.0 |
| stage | mn2 | 76.6 | 7.1 | 55.4 | 2.1 | 97.8 | 11.0 |
| stage | men | 45.8 | 8.4 | 68.5 | 17.5 | 43.4 | 6.3 |
| stage | mkp | 0.6 | 0.0 | 0.0 | 0.0 | 8.5 | 0.2 |
| stage | every device | 749.2 | 302.4 | 1213 | 452.6 | 676.8 | 276.9 |
| multiplexer | xtg1 (mp) | 180.9 | 191.1 | 349.9 | 400.1 | 120.4 | 108.4 |
| multiplexer | xtg1 (mn) | 64.8 | 25.6 | 91.5 | 39.5 | 56.1 | 19.4 |
| multiplexer | mn1 | 168.8 | 96.8 | 258.4 | 158.6 | 136.3 | 74.7 |
| multiplexer | mp1 | 71.7 | 5.0 | 80.0 | 9.0 | 95.1 | 25.4 |
| multiplexer | mn2 | 27.5 | 0.5 | 31.1 | 1.0 | 26.6 | 1.2 |
| multiplexer | mp2 | 58.2 | 46.5 | 67.4 | 50.0 | 47.3 | 41.4 |
| multiplexer | every device | 273.3 | 220.7 | 457.7 | 435.2 | 219.5 | 141.6 |

| Corner | σ_t,stage (fs) | Predicted (fs) | σ_t,mux (fs) | Predicted (fs) | Stage delay (ns) | Multiplexer delay (ns) | f_hi (MHz) | Newton iterations | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 807.9 | 793.4 | 351.3 | 324.8 | 0.8819 | 0.448 | 566.9 | 39,866 | 315.4 |
| ss_cold | 1,294.7 | 1,044 | 631.6 | 604.1 | 1.227 | 0.752 | 407.4 | 51,543 | 387.5 |
| ff_hot | 731.3 | 715.3 | 261.2 | 245.7 | 0.6786 | 0.3096 | 736.9 | 32,685 | 276.8 |

In the stage, mst gives 49 % (ff_hot) to 82 % (ss_cold) of the variance, the reset noise that mpu leaves on node a 11 % to 27 %, and mp2 6 % to 21 %, its thermal and flicker noise alike. mnin, mn2, men and mkp together give less than 4 %. The flicker noise makes 12 % to 14 % of the stage's variance, mostly mp2's and mst's. In the multiplexer the selected transmission gate's pmos and the first buffer inverter give 88 % to 95 % of the variance. The two multiplexers carry 11 % to 19 % of the comparator's variance in mode 1 and 2 % to 3 % in mode 7. The thermal noise alone gives 110.7, 88.7 and 181.6 uV in mode 7, and mst's thermal noise alone 89.35, 80.1 and 132.9 uV. The bench took 124,094 Newton iterations over the three corners, against the 140,000 of its line in gougeline/checks/budget.toml.

The trnoise bench (gougeline/benches/noise.py, `python3 -m gougeline.benches.noise`) is the second method, which `make noise-long` runs. It writes the corner's trnoise source (Laws and calibration) into both input sources, vinp at 0.6 V + ΔV_in/2 and vinn at 0.6 V − ΔV_in/2, and runs noisy decisions in one ngspice session from the operating point with clk low, each stopped once both lines have passed its last tap, at a tstep of 20 ps. The delay of stage k of a line is the rise of tap k less that of tap k − 1, and that of stage 1 is taken from clk's rise. The variance of the time difference at tap k is the sum of the pooled stage variances of both lines up to k, and the noise of mode k is its root over the gain of tap k from runs at ±10 mV, with a standard error from both. The source stands for mst's noise, S_v referred to its gate, so the bench counts the starving devices alone and prints noise_error_pct against starving_noise_uv of design/comparator.json. It also leaves out the bias of trnoise's linear interpolation, about 0.47 · NT/T_w of a window's variance (−2.4 % on the rms). Because the source sits in the input port, it also reaches tap 1 through the 15.6 fF between the vinp and tapp1 wires (and vinn and tapn1 alike), a path that the devices' own noise does not have (Review of the plan, Found while sizing, finding 9).

`make noise-long` (gougeline/benches/noiselong.py) runs the trnoise bench with 100 mode-7 cycles, four runs at each of ±10 mV and 150 stage-1 runs per corner, the three corners at once on build/extracted/tdc_comparator.spice with headers of its own, and then judges the records. It projects each mode's standard error for a short form of 14 mode-7 cycles from the long form's stage variances and gains, and it checks that noise_m7 plus three such standard errors stays within 150 uV at every corner, that the law's error plus three short-form standard errors stays within 30 % for every mode and corner, that the mean adjacent correlation lies within three of its standard errors of zero, and that the spread at each tap agrees with the estimator within three combined standard errors. It writes the tables below to build/noise-long/summary.md and exits 1 when a check is not held.

`make noise-long` on the extracted comparator of the sizing of commit fec1982 (simulated with the bench and the driver of commit 615ca55) gave the table below, each figure with its own standard error, beside the prediction of that sizing, whose law counted the starving devices alone. The runs took 286,103, 309,573 and 285,630 Newton iterations at tt, ss_cold and ff_hot, and 4,485, 4,947 and 4,253 s of ngspice CPU, 84 minutes of wall time (15:24 to 16:48) on three cores beside other runs. The last column is the standard error that a short form of 14 mode-7 cycles, 2 gain runs and 25 stage-1 runs gives with these stage variances.

| Corner | Mode | Noise (uV) | SE (%) | Predicted (uV) | Law's error (%) | Spread at the tap (uV) | Short form's SE (%) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 221.7 | 3.3 | 215.7 | +2.8 | 215.8 | 8.4 |
| tt | 2 | 162.3 | 3.0 | 152.5 | +6.4 | 161.2 | 8.3 |
| tt | 3 | 131.1 | 2.6 | 124.5 | +5.3 | 135.3 | 7.3 |
| tt | 4 | 112.4 | 2.3 | 107.8 | +4.2 | 115.2 | 6.6 |
| tt | 5 | 100.5 | 2.1 | 96.5 | +4.2 | 104.5 | 6.0 |
| tt | 6 | 92.4 | 2.0 | 88.1 | +4.9 | 93.5 | 5.6 |
| tt | 7 | 85.0 | 1.9 | 81.5 | +4.3 | 83.9 | 5.2 |
| ss_cold | 1 | 160.1 | 3.2 | 167.8 | −4.6 | 159.0 | 8.3 |
| ss_cold | 2 | 117.0 | 3.0 | 118.6 | −1.3 | 118.5 | 8.2 |
| ss_cold | 3 | 97.6 | 2.6 | 96.9 | +0.8 | 100.9 | 7.3 |
| ss_cold | 4 | 84.6 | 2.3 | 83.9 | +0.9 | 89.7 | 6.6 |
| ss_cold | 5 | 75.6 | 2.1 | 75.0 | +0.8 | 81.7 | 6.0 |
| ss_cold | 6 | 69.6 | 2.0 | 68.5 | +1.6 | 69.8 | 5.6 |
| ss_cold | 7 | 63.5 | 1.8 | 63.4 | +0.1 | 60.2 | 5.2 |
| ff_hot | 1 | 287.7 | 3.3 | 295.7 | −2.7 | 273.3 | 8.5 |
| ff_hot | 2 | 214.1 | 3.1 | 209.1 | +2.4 | 207.4 | 8.4 |
| ff_hot | 3 | 179.2 | 2.7 | 170.7 | +5.0 | 181.7 | 7.5 |
| ff_hot | 4 | 152.8 | 2.4 | 147.8 | +3.4 | 151.0 | 6.6 |
| ff_hot | 5 | 135.9 | 2.2 | 132.2 | +2.8 | 127.0 | 6.0 |
| ff_hot | 6 | 125.2 | 2.0 | 120.7 | +3.8 | 123.4 | 5.6 |
| ff_hot | 7 | 114.4 | 1.9 | 111.8 | +2.3 | 106.9 | 5.2 |

On that sizing the law of the noise window held every mode within −4.6 % to +6.4 % of the long form at every corner, and noise_m7 lay at 85.0, 63.5 and 114.4 uV (±1.9 %). The law's error plus three short-form standard errors reaches 31.2 % in mode 2 at tt (+6.4 % and three times 8.3 %), so `make noise-long` exits 1 on that check. The stages add as independent in the long form. The mean correlation of adjacent stage increments is +0.022, −0.012 and +0.004 at tt, ss_cold and ff_hot, each with a standard error of 0.029, and the spread at each tap alone agrees with the estimator within −6.6 % to +8.0 %, against combined standard errors of 7.4 % to 7.8 %.

`make device-noise-case` (gougeline/checks/devicenoisecase.py) holds the two methods against each other at one point and writes tests/cases/devicenoise/port_source.json. It runs the noise bench at ff_hot on Magic's extraction (build/extracted/tdc_comparator.spice) and takes port_source_m7_uv, the noise that the trnoise bench simulates, to set beside the long form's mode 7 at ff_hot from the page Noise bench, long form. tests/test_devicenoisecase.py holds the two within three of the long form's standard errors, once the long form is corrected for trnoise's interpolation bias, and checks that the figure of every device exceeds its thermal part, which exceeds mst's thermal part. The case was written at commit afe2ae4 with uncommitted changes, on the sizing of commit fec1982, with the stage's impulses an eighth of a stage delay apart. The port source gave 114.6 uV in mode 7, against the long form's 114.4 uV ± 1.9 % (commit 615ca55), 2.2 % under the long form corrected by its bias of −2.4 %. The same run gave 152.1 uV for mst's thermal noise, 215.2 uV for the thermal noise of every device and 267.7 uV with the flicker noise as well.

### Offset of tdc_comparator

The offset benches offset_m7 and offset_m1 are command benches (gougeline/benches/offset.py, `python3 -m gougeline.benches.offset --mode 7` and `--mode 1`). signoff runs them once per mismatch sample with a fixed seed: offset_m7 at 40 samples at each of tt, ss_cold and ff_hot, for the locked row offset_m7 at tt and the project's row offset_m7_extremes at the two extremes, and offset_m1 at 40 samples at tt. The seeds are the same at every corner and in both benches, so offset_sigma_ratio is a paired estimate. Each command finds the operating point with clk low in the mode, by source stepping (about 116 Newton iterations on average), and turns it into a .nodeset for one ngspice session, in which the sample's mismatch holds across `reset`. Each run raises clk once at 0.1 ns and stops, by `stop when` on a behavioural source that follows the lower of linep and linen, once both lines have passed 0.9 vdd, or at ten times the mode's predicted decision delay at the corner. Each output carries an inverter of the logic drive size. The rise of each line through vdd/2 is read from the cubic through the two record points on either side of it, at a tstep of 40 ps.

The offset is the input difference at which the time difference linen − linep at the lines, which the detector decides on, vanishes. A positive time difference means that the p line wins, so a sample whose n line is late has a negative offset. Mode 1 takes the two-point form, one run at ΔV_in = +10 mV and one at −10 mV, and the zero of the straight line through them. Mode 7 takes the shortcut, one run at ΔV_in = 0 and its time difference over the mode-7 gain that design/comparator.json predicts for the corner (16.95, 34.68 and 9.29 ps/mV at tt, ss_cold and ff_hot), since the two-point form would cost about 150,000 Newton iterations at the three corners against the 110,000 of the offset line. The mode-1 gain that the laws predict reads 13 % under the drawn comparator's (2.42 ps/mV against 2.77 ps/mV at the lines of the nominal comparator at tt), so mode 1 does not take the shortcut. The benches print offset_mv held to the input range of ±250 mV, so a large offset prints a finite value that still differs from sample to sample, offset_stages_mv, the same zero read at the mode's last tap, which leaves out the multiplexers and the detector, and line_difference_ps. A sample whose lines did not both rise before the bound prints nan, which fails the row. The command exits non-zero when a record is missing or garbled, or lacks linep or linen.

The figures below are from `signoff sim signoff/comparator.toml offset_m7 --samples 40` and `signoff sim signoff/comparator.toml offset_m1 --samples 40` at commit 79d4d0b, on the extracted comparator of the sizing of commit fec1982. The prediction is the Pelgrom law of the sizing, σ = √((2/N) · σ_stage² + (σ_t/(N · A_t))²), with σ_stage = 3.517 mV from A_VT of mst alone.

| Mode | Corner | Mean (mV) | σ (mV) | \|mean\| + 3σ (mV) | Limit | σ at the last tap (mV) | Predicted σ (mV) | Newton iterations |
|---|---|---|---|---|---|---|---|---|
| 7 | tt | −1.305 | 3.162 | 10.79 | 15 mV | 2.945 | 1.880 | 25,424 |
| 7 | ss_cold | −1.087 | 2.858 | 9.66 | 15 mV | 2.650 | 1.880 | 35,842 |
| 7 | ff_hot | −1.748 | 4.060 | 13.93 | 15 mV | 3.845 | 1.881 | 20,416 |
| 1 | tt | −3.574 | 10.455 | 34.94 | none | 7.184 | 4.986 | 16,234 |

The signoff run of `taskset -c 0,1 .ci/run` at commit 0f053a0 gave the same figures within 0.04 mV: offset_m7 10.80 mV at tt, offset_m7_extremes 9.66 mV at ss_cold and 13.97 mV at ff_hot, offset_sigma_m7 3.162 mV and offset_sigma_m1 10.456 mV. Both runs were made on Magic's full RC extraction (Netlist of the benches).

offset_m7 is met at tt with 28 % to spare, and offset_m7_extremes at ss_cold and ff_hot, where ff_hot leaves 7 % against the 10 % that the sizing asked. offset_sigma_ratio is 10.455/3.162 = 3.31 against the goal of at least 1.8. The four lines took 97,916 Newton iterations against the 110,000 of the offset line, and 478, 658, 437 and 353 s of ngspice CPU with other runs beside them. In the two-core .ci/run at commit 0f053a0 they took 97,644 (Simulation cost). With 40 samples the standard error of a sigma is about 11 %, and the figures repeat exactly from run to run, since the seeds are fixed.

The simulated sigma is 1.5 to 2.2 times the prediction. At the last tap, where the multiplexers do not count, it is already 1.4 to 2.0 times, so the stages spread more than the threshold of mst alone gives. The kit's mismatch also moves the mobility, width and length of every device, and the second inverter's switching point, which refers to the input through the stage's gain and so counts most at ff_hot, where the gain is lowest. The multiplexers add √(σ_lines² − σ_tap²), 1.1 mV to 1.3 mV in mode 7 and 7.6 mV in mode 1, where one stage's gain refers them to the input. The first sample at tt has a skew of 23 ps between the two multiplexer paths in mode 7 and 39 ps in mode 1, against 1 ps or less in the nominal comparator. The law leaves both out (Review of the plan, Found while sizing, findings 10 and 11). The nominal comparator has a mode-7 offset of −0.06 mV and a mode-1 offset of −0.16 mV at tt (the lines' time difference at ΔV_in = 0, scratch runs at commit 555aa0c that are not committed), so the means of −1.1 mV to −1.7 mV belong to these 40 draws, which are the same at every corner.

`make offset-case` (gougeline/checks/offsetcase.py) reads the first offset_m7 sample at tt again and writes tests/cases/offset/sample.json, which tests/test_offsetcase.py holds. A search on the decision at the outputs, each trial a run at 20 ps that goes on until an output rises, halves a bracket around the bench's figure until it is 0.02 mV wide. The bench's figure must lie within 0.1 mV of the bracket, and the shortcut at 40 ps within 0.05 mV of the same run at 5 ps. The case also records the two-point form at ±10 mV and ±2 mV. The test computes the sample's offset by hand from the two record points around each line's rise, over the tap-7 gain of 16.54 ps/mV that the noise bench measured at tt in the .ci/run at commit 555aa0c, and holds it within 5 % of the bench.

The case, written at commit 79d4d0b (with the documents and the fault entry not yet committed, which the case records as uncommitted changes) on the first sample of the run above, holds both gates. The bench printed −1.870 mV, and the search's bracket is −1.917 mV to −1.901 mV, 0.031 mV away after eight trials. The same run at 5 ps reads −1.885 mV, 0.015 mV from the bench's 40 ps. The hand reading, 31.41 ps over 16.54 ps/mV, gives −1.899 mV, 1.5 % from the bench. The two-point form reads −1.810 mV at ±2 mV and −1.654 mV at ±10 mV, so the shortcut lies 0.060 mV and 0.216 mV beyond it and nearer the search. The part of the lines' time difference that the multiplexers and the detector add is not linear over ±10 mV: in scratch runs of the first sample (40 ps, straight-line reading, not committed) it was 25.2 ps at +10 mV, 24.6 ps at 0 mV and 17.6 ps at −10 mV, while the taps' difference stayed linear, so the chord through ±10 mV misses the zero by about 0.2 mV in mode 7. In mode 1 the same scratch runs found the slope of the lines' difference within 3 % of 2.95 ps/mV from −30 mV to +30 mV, and the chord through ±10 mV within 0.02 mV of the zero read from them. No search at the outputs was run in mode 1.

The quarter-width fault (tests/faults/quarter_width.patch, [[fault]] quarter_width) draws mst of stage 1 of the p line at a quarter of its width (0.615 um) in the layout of tdc_comparator only, so the schematic, the other fifteen starving devices and the stand-alone delay_stage keep their sizes. `signoff run signoff/comparator.toml --only faults` at commit f395dab with the fault entry added (the bench of commit a67f1ef, read with a straight line) caught it. Its 40 samples at tt printed 40 different finite offsets from 68.3 mV to 93.5 mV (mean 83.1 mV, σ 6.19 mV), from time differences of about −1.2 ns to −1.5 ns at the lines, and offset_m7 failed on its figure of 101.6 mV. The same build also fails lvs:tdc_comparator and the mirror-image test of tests/test_views.py, which the fault entry does not name.

The fault's runs exceed their line, because the late p line lengthens every run by about 1.3 ns and each step of a faulted run is held by tmax. In the two-core .ci/run at commit 0f053a0 they took 30,846 iterations against the 25,000 of the fault's line, and with the ctl swap's 24,186 the faults line took 55,032 against 50,000 (Simulation cost). Both are listed misses (unbuilt:cost:quarter-width-within-line). The offset benches keep their step of 40 ps, since a coarser step moves the offset case's sample past its 0.05 mV (Review of the plan, Found while sizing, finding 18).

### Reset current, kickback and offset drift

The figures below are those of the signoff run of `taskset -c 0,1 .ci/run` at commit 6c6006f. All three rows are stretch rows without a limit.

The reset bench runs one mode-7 decision from the operating point with clk low, then holds clk low for 1.3 times the predicted reset and 10 ns more, and reads the current drawn from vdd over the last 5 ns. Mode 0 is clocked as mode 7. The operating point with clk low is the second method, printed beside it. The current is leakage, three decades apart between the extremes.

| Corner | Mode 7 (uA) | Mode 0 (uA) | Operating point, mode 7 (uA) | Operating point, mode 0 (uA) |
|---|---|---|---|---|
| tt | 0.02611 | 0.02697 | 0.02221 | 0.02127 |
| ss_cold | 0.001625 | 0.001602 | 0.001593 | 0.001562 |
| ff_hot | 1.257 | 1.148 | 1.251 | 1.137 |

At tt the window reads 18 % to 27 % above the operating point, because the stack nodes that clk leaves floating (n1 of stage 1 in mode 0, the node inside the detector's clk gate) relax by leakage over microseconds. The bench prints nan where the two differ by more than 50 %.

The kickback bench drives each input through 10 kΩ from an ideal source at 0.6 V ± ΔV_in/2 and runs one mode-7 decision and its reset at +10 mV and −10 mV. kickback_mv is the largest excursion of vinp − vinn from the sources' difference.

| Corner | kickback_mv, +10 mV | kickback_mv, −10 mV | vinp excursion (mV) | vinn excursion (mV) |
|---|---|---|---|---|
| tt | 5.761 | 6.844 | 96.78 | 97.18 |
| ss_cold | 7.412 | 8.423 | 81.59 | 81.89 |
| ff_hot | 3.776 | 4.853 | 112.1 | 112.6 |

Each input moves by about 100 mV in common mode. The starving gates' overlap and Miller charge account for about 11 mV of it, and the 15.64 fF between the tap 1 wire and the input wire for the rest (design review, finding 20). The hand calculation in tests/test_kickback.py, from the input's 211 fF and the charge coupled by tap 1 and the gates, gives 100.3 mV against the simulated 96.7 mV at tt. The difference vinp − vinn comes from each stage of the two lines firing about 24 ps apart at ±10 mV (2.4 ps/mV per stage), and is larger at −10 mV at every corner; the cause of that asymmetry was not studied.

The offset_drift bench reads each sample's mode-7 offset at V_com of 0.4, 0.6 and 0.8 V, by the offset benches' shortcut at 0.4 V and 0.6 V and by the two-point form at ±10 mV at 0.8 V, where the predicted gain reads 18 % to 37 % high (design review, finding 22). drift_mv is the largest change of a sample's offset across the three points.

| Corner | Samples | Largest drift (mV) | Median drift (mV) | Newton iterations |
|---|---|---|---|---|
| tt | 10 | 14.55 | 3.26 | 33,018 |
| ss_cold | 10 | 22.49 | 4.55 | 44,640 |
| ff_hot | 10 | 11.65 | 4.80 | 26,251 |

The drift comes almost all from 0.8 V, where the gain of the lines falls as the starving device leaves saturation, so that the skew of the multiplexers and the detector and the stages' mismatch read as a larger input offset. In a run of 40 samples at ss_cold (signoff sim at commit 6c6006f, not kept) the offsets at 0.8 V reached −41.3 mV and the drift 39.1 mV, against −5.8 mV at 0.6 V for the same sample. tests/cases/drift holds the first sample at the three corners against the two-point form and a 5 ps step.

In the two-core .ci/run at commit c48e1ec the run at 0.4 V of sample 7 at ss_cold wrote no record: under reltol = 1e-4 its operating point failed gmin stepping, source stepping and ngspice's transient operating point, so offset_drift_extremes had no figure in that run. The default reltol found that operating point in 572 iterations, so since commit 23b06b3 a run at 0.4 V without its record runs again at the default reltol, and the bench says so. At the default reltol make drift-case read the first sample at 0.4 V 0.229 mV, −0.146 mV and 0.096 mV off the 5 ps step at tt, ss_cold and ff_hot (a scratch run of the case, not kept), against 0.006 mV and less under 1e-4, so only the runs that need it take the default.

## Crossings

`make crossings` runs the function and decision benches on the extracted comparator at the crossings of process, supply and temperature that the three signed-off corners leave out (signoff/crossings.toml, gougeline/checks/crossings.py). A crossing is held when function_errors and outputs_in_reset are 0 and the mode-1 decision at ±1 mV takes at most 5 ns. The table below is that of `make crossings` at commit adff0f2, with the resistor and capacitor models typical.

| Corner | Process | vdd (V) | Temp (C) | function_errors | outputs_in_reset | tdec_ns +1 mV | tdec_ns -1 mV | Status |
|---|---|---|---|---|---|---|---|---|
| ss_hot_low | ss | 1.08 | 125 | 1 | 0 | 2.726 | 2.617 | missed |
| ff_hot_low | ff | 1.08 | 125 | 0 | 0 | 1.638 | 1.589 | held |
| ff_cold_high | ff | 1.32 | -40 | 0 | 0 | 1.153 | 1.152 | held |
| sf | sf | 1.2 | 27 | 0 | 0 | 1.739 | 1.729 | held |
| fs | fs | 1.2 | 27 | 0 | 0 | 1.754 | 1.735 | held |

In that run, at ss with 1.08 V and 125 °C every decision of the function bench was correct, but the last cycle counts as an error. Heat at low supply slows the reset of the lines while it speeds their decision: the mode-7 lines reset in 9.36 ns there, against 6.94 ns at ss_cold (the function bench's slowest reset in the two-core .ci/run at c48e1ec), and the function deck holds 9.34 ns after clk falls, 1.3 times the 7.18 ns predicted at ss_cold. The record of the deck ends before linep has fallen below vdd/2 in the last cycle, and in cycles 9 to 12 and 20 set and the inputs change 0.03 ns to 0.10 ns before a line has reset, which the counter does not judge. The clock rule covers the three signed-off corners only, so the crossing stays missed in the table and in signoff/pending (unbuilt:crossings:ss_hot_low-reset). At this crossing the mode-7 lines of the present sizing (commit e630082) do not reset within the low phase at the datasheet's least mode-7 F_max of 47.13 MHz, so mode 7 decides wrongly there at that rate and its F_max at the crossing is lower. With a 50 % clock, eight cycles that step between ±10 mV, ±250 mV and ±30 mV, and inputs from 100 Ω, the lines were still high at seven of the eight rising edges of clk and six decisions followed the input of the cycle before, while mode 1 at its 143.6 MHz decided every cycle right (a run on the extracted comparator outside make crossings, not kept).

| Corner | Bench | Iterations | Wall (s) | CPU (s) | Slowest decision (ns) | Slowest reset (ns) |
|---|---|---|---|---|---|---|
| ss_hot_low | function | 13,562 | 95 | 95 | 7.952 | 9.358 |
| ss_hot_low | decision | 3,010 | 27 | 27 |  |  |
| ff_hot_low | function | 13,299 | 93 | 93 | 4.852 | 6.379 |
| ff_hot_low | decision | 2,578 | 31 | 30 |  |  |
| ff_cold_high | function | 13,903 | 104 | 104 | 3.803 | 3.339 |
| ff_cold_high | decision | 2,637 | 36 | 35 |  |  |
| sf | function | 13,626 | 93 | 93 | 5.72 | 5.245 |
| sf | decision | 2,682 | 25 | 25 |  |  |
| fs | function | 13,632 | 84 | 84 | 5.258 | 5.433 |
| fs | decision | 2,664 | 25 | 25 |  |  |

## Own checks

`make lvs-deck` runs the kit's KLayout LVS deck (libs.tech/klayout/tech/lvs/run_lvs.py) on every drawn cell against the netlist that xschem writes for LVS, where the kit's MOS symbols become M instances. A cell passes only if the deck exits cleanly, its summary reads PASS with matching netlists and no error, and it leaves its database. A changed device width counts as a mismatch, since the deck compares W and L. At commit 0a9fbbe all five cells matched (build/lvs/report.md), and the deck reported 4.7 s to 5.8 s for each cell, 5.8 s for tdc_comparator. At commit 8c9af18 `make lvs-deck` took 48 s on an idle machine.

`make rules` measures two rules of the kit with KLayout regions (gougeline/checks/rules.py), on every layout. LU.b asks that every part of an N+ area in the substrate lies within 20 um of a substrate tie. The distance is taken as Euclidean, and a part of an N+ area beyond it is a violation. The wide-metal rules ask for 0.22 um beside Metal1 wider than 0.3 um (M1.e), 0.24 um beside Metal2 to Metal5 wider than 0.39 um (M2.e to M5.e), 0.6 um where both width and parallel run pass 10 um (M1.f to M5.f) and 5 um beside TopMetal2 wider than 5 um (TM2.bR). Every wide-metal rule applies over a parallel run of more than 1 um, or 50 um for TopMetal2, as the kit's DRC deck has it. The rule text that the specification gives for M1.e names no run. The script measures every gap between a wide line and any other metal of its layer, a wide line facing another one included, which the kit's deck leaves out, and it judges parts of N+ areas, where the kit's deck flags only N+ areas that lie wholly out of reach. On a planted layout of wide-metal gaps that face narrow lines both count the same (tests/test_rules.py). At commits 8c9af18 and 0a9fbbe all five layouts passed every rule (`make rules`).

`python -m gougeline.checks.noisesource` holds the trnoise bench's sources against the calibration. At every corner it compares 2 · NA² · NT of the design file with S_v and NT with T_w/10, each within the rounding of four significant digits (0.25 % and 0.10 %). At one corner, tt by default, it then simulates the sized source alone into a resistor over 150,000 intervals NT and estimates the record's density by Welch's method (Hann window, segments of 1,024 samples of the record resampled at NT/16). Every bin up to 0.1/NT must lie within 10 % of 2 · NA² · NT · sinc⁴(f · NT), and the plateau, the mean of the bins over sinc⁴, within 5 % of S_v. Their standard errors are 1.5 % per bin and 0.8 % on the plateau, so a correct source fails with a probability under 1e-8. tests/test_noisesource.py runs it at tt in every test run (about 5 s of ngspice), and in the run of .ci/run at commit 843cbc7 the worst bin lay +1.8 % off the shape and the plateau +0.7 % off S_v.

`make noise-case` (gougeline/checks/noisecase.py) writes the schematic-level noise cases at tt into tests/cases/noise, which tests/test_noisecase.py holds. placement.json runs the trnoise bench's plan with 160 mode-7 cycles, 8 gain runs and 400 stage-1 runs twice, once with the bench's source in each input port and once with fourteen sources of the same size, one at each starving gate of a copy of tdc_line whose stages have gates of their own (the dummy stage stays on the noiseless port). The mode-7 figures must agree within 10 % with a combined standard error under 3 %. probit.json makes 1,200 mode-1 decisions at the outputs, 200 at each of ΔV_in = ±1, ±1.5 and ±2 times the predicted mode-1 noise, fits the probability of outp by a probit with its offset and sigma by maximum likelihood, and holds the sigma against the port placement's mode-1 figure within three combined standard errors. Both cases were written by `python -m gougeline.checks.noisecase` on the design file of commit fec1982 (recorded as 615ca55 with uncommitted changes, the tree before the noise bench's commits). The two placements gave 109.29 uV ± 1.49 % and 109.02 uV ± 1.48 %, 0.25 % apart. The probit gave 264.6 ± 10.9 uV (offset −21 ± 13 uV) against the estimator's 293.8 ± 6.9 uV, 2.26 combined standard errors apart. At schematic level the taps carry no wiring, so both figures lie above the predictions, which count the drawn wiring. The probit reads the noise of mode 1 itself, where tap 1 drives the selected multiplexer input, while the estimator reads tap 1 in mode-7 runs, where it does not. In the decision runs tap 1 rose 42 ps later and its gain was 1.63 ps/mV against 1.42 ps/mV, and tap 1 of those runs referred through its own gain gave 270 uV ± 3.1 %, close to the probit. The estimator's mode-1 figure therefore reads about 10 % high at schematic level, which the test's three standard errors still pass.

`make cost` (gougeline/checks/cost.py) counts the cost of a whole signoff run, build/signoff/comparator after `make signoff` unless RUN names another. For every bench run, those of the faults check included, it adds up per bench and corner the Newton iterations that ngspice's `rusage totiter` prints after each transient in run.log. It then runs each deck again in build/cost, one thread and two runs at a time, and takes the CPU time of each ngspice process alone, start-up included. A re-run whose count differs from the logged one is refused as a different run, unless its deck draws trnoise. A command bench such as the noise bench, which writes and runs its own decks, is counted from its command.log, and its CPU time is the one it measured of its own ngspice runs within the signoff run, so it carries the load of that run. The command writes both to the page Simulation cost (doc/cost.md) beside the lines of the time budget in gougeline/checks/budget.toml, with the budget derived again from CI's minutes and the cost of an iteration, and with each bench's step and its error from the committed step cases. It exits 1 when a line or the total is exceeded, and 2 when a run that the budget expects is missing or a run cannot be counted. The budget is kept in iterations because their count does not depend on the load of the machine, while the CPU time does. budget.toml records the cost of one iteration of the extracted comparator, measured on the decision deck at tt at commit d46b3b0: 10.8 ms of CPU for one run alone and 16.7 ms with two runs side by side under one `taskset -c 0,1` mask. The counts and CPU times of the latest counted signoff run are in Simulation cost.

`make step-case` (gougeline/checks/steps.py) runs the cases that chose the benches' steps and the clock's waits on Magic's full extraction of tdc_comparator (build/extracted/tdc_comparator.spice), and writes them to tests/cases/steps. reference.json holds one cycle from the operating point with clk low, mode 7 at tt at +1 mV and −1 mV, at steps from 5 ps to 200 ps. finding5.json holds the function bench's first cycle (mode 1 at +10 mV, ff_hot) at 5, 20, 100, 150 and 200 ps, where a coarse step let the wrong line win (Review of the plan, Found while sizing, finding 5). decoder.json holds the settling of every extracted piece of ctl, sel and selb after seven changes of set with clk low, at ss_cold and tt. inputs.json holds that of vinp and vinn after the function bench's step from +250 mV to −250 mV at ss_cold. Each crossing is read at vdd/2 both by a straight line and by a cubic through four points, and an error is the larger of the two against the 5 ps run read with the cubic. tests/test_steps.py holds the committed cases to the steps of STEPS in gougeline/checks/steps.py and to the clock's waits, with the limits below. The case figures are those of `make step-case` on the extracted comparator of the sizing of commit fec1982 (recorded as 615ca55 with uncommitted changes). In the finding-5 cycle the lines are 17.4 ps apart, and 150 ps and 200 ps let outp win with the lines 13.3 ps and 14.5 ps off, against 2.5 ps at 100 ps.

| Test | Limit | Case |
|---|---|---|
| time-difference step (20 ps), tap 7 in mode 7 at tt | 0.2 ps | 0.022 ps |
| decision bench's step (20 ps), lines in mode 7 at tt | 0.2 ps | 0.119 ps |
| decision bench's step (20 ps), decision in mode 7 at tt | 5 ps | 2.40 ps |
| function and modes benches' step (100 ps), finding-5 cycle | outp, lines within a quarter of their 17.4 ps | outp, 2.48 ps |
| 150 ps and 200 ps, finding-5 cycle | outn wins, or the lines are further off than at 100 ps | outp, lines 13.3 ps and 14.5 ps off |
| modes bench's step (100 ps), decision and energy in mode 7 at tt | 3 % | 1.39 %, 1.59 % |
| decoder, slowest piece at ss_cold | the clock's 4.05 ns | 4.032 ns (a piece of sel1, mode 7 to 0) |
| inputs, slowest piece at ss_cold | the clock's 0.2 ns | 0.103 ns (a piece of vinn) |

At 100 ps the mode-7 cycle at tt took 502 Newton iterations at both signs, against 1,439 and 1,434 at 20 ps and 4,897 and 4,899 at 5 ps.

## VGA output common mode

A replica bias or a common-mode loop holds the VGA's output common mode at 0.6 V over supply, process and resistor corners (rppd bcs and wcs). The vga_gain bench states a common-mode window, inside the 0.4 V to 0.8 V that the comparator's drift study spans, and fails when the output leaves it.
