Review of the plan
==================

The plan is the document "gougeline architecture". The faults found in it
are listed in the document "Design review of the plan", whose numbering the
tables keep. The first table holds the findings of the first review. The
second and third tables hold the cases of a second review and the findings of
a third, both made by reading the plan, and the third review also worked cases
by hand. The fourth table holds the findings of a fourth review, made after
the drawn comparator's simulation cost was measured. The plan cites them as
"second review, case N", "third review, finding N" and "fourth review,
finding N". A fix that is not built yet stands in signoff/pending under the key
given in its row, and no limit was eased to close any finding or case.

Findings of the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 3 14 25 7 28 23

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - CI time cannot close
     - Probit noise, offset searches of 8 trials and drift at 5 points need
       about 3,400 decisions. At 3 to 8 CPU seconds each that is 85 to 230
       minutes on two cores, and a deck of 1,000 decisions runs past the
       30 minutes that signoff allows one run.
     - high
     - Noise is read from tap jitter in one mode-7 run per corner. Offset
       searches take at most 6 cycles and drift is taken at 3 values of
       V_com. Benches use a tstep of 20 ps or more, no run may take over
       15 minutes, and the budget is counted in mode-7 cycles (about 1,130).
       The budget has since been recast in Newton iterations (fourth
       round, finding 1).
     - ``python -m gougeline characterise --corners tt --jobs 1`` times one
       extracted transition of delay_stage: 0.34 s to 0.44 s of CPU at a
       tstep of 20 ps and 1.13 s to 1.23 s at 5 ps on the hand-sized stage
       of commit 36fc93a (tdc_comparator, Measured figures). make cost
       counts the Newton iterations of every bench run of a signoff run
       against the lines of the time budget (fourth round, finding 1). CI
       on two cores took 58.4 minutes at commit 0f053a0 (Simulation cost),
       over the plan's 52 (Found while sizing, finding 12).
   * - 2
     - Probit noise is too coarse and does not repeat
     - 200 decisions give a standard error of 12 %. With a perfect model,
       11 estimates held within ±30 % miss on 15 % of runs, and on 46 % with
       a bias of 10 %. trnoise differs between runs even with a fixed seed.
     - high
     - The time difference at the taps is taken over 100 cycles or more
       (7 % standard error), and mode-7 noise is sized for 100 uV or less.
       Probit stays as a second method at one point.
     - make noise-case writes tests/cases/noise/probit.json, which
       tests/test_noisecase.py holds: a probit fit over 1,200 mode-1
       decisions at tt against the noise bench's estimator, at schematic
       level. On the design file of commit fec1982 the probit gave
       264.6 uV ± 10.9 uV against the estimator's 293.8 uV ± 6.9 uV, 2.26
       combined standard errors apart (tdc_comparator, Own checks).
   * - 3
     - The modes bench clocked at F_max makes no decision
     - At ss_cold mode 7 takes about 32 ns, so a clock at F_max with 50 %
       duty is high for 16 ns. Reset overtakes the edge near stage 3, and
       energy_m7 and both prediction rows get no value.
     - high
     - The high phase is at least twice the predicted delay at the slowest
       corner, and the low phase covers the reset. F_max is reported as a
       derived figure. The plan has since cut the margin to 30 % and holds
       the low phase as in fourth round, finding 4.
     - The modes bench (benches/modes.sp, post script
       gougeline/benches/modes.py) runs modes 1 to 7 at ±10 mV at three
       corners, with the clock of fourth round, finding 4. It first ran at
       commit 7e3a842 with the earlier clock, 20 ns high and 20 ns low. The
       figures in tdc_comparator, Modes of tdc_comparator, were taken at
       commit fec1982 with the present clock.
   * - 4
     - The ctl[3] and ctl[5] swap is reported as an error, not a catch
     - The swap stops modes 3 and 4 at stage 3. A post script that exits
       non-zero on the missing measure turns the run into an error, which
       the faults check does not count, and printing only the modes that
       decided lets the fault pass.
     - high
     - A mode without a decision prints nan, which fails its row. A post
       script exits non-zero only when its own inputs are missing, and the
       per-mode measures are listed in may_fail.
     - tests/faults/ctl_swap.patch swaps ctl3 and ctl5 where the
       connectivity joins the lines to the decoder, so both views carry it,
       and its entry in signoff/comparator.toml must fail
       spec:delay_prediction. The modes bench lists its per-mode figures in
       may_fail. Its post script prints nan for a mode without a decision
       and exits non-zero only when its record, design file, corner or
       supply is missing or unreadable (tests/test_modes.py). In the whole
       signoff run of .ci/run at commit db94b4c the faults check caught it
       by spec:delay_prediction at tt, ss_cold and ff_hot: modes 3 and 4
       printed nan at each corner, and the other modes' delay errors stayed
       within 0.15 percentage points of the clean run's, in 8,125, 8,238
       and 7,919 Newton iterations. That run was on the sizing before
       commit fec1982, and the run at commit 843cbc7 caught it again on the
       present sizing (tdc_comparator, Modes of tdc_comparator).
   * - 5
     - trnoise cannot be placed at each starving gate
     - signoff simulates the flat extracted netlist, in which all starving
       gates of a line share one net.
     - high
     - One trnoise source is placed in series with each input port, with
       the density of one device. Each stage samples it in its own window.
     - make noise-case writes tests/cases/noise/placement.json, which
       tests/test_noisecase.py holds within 10 %: the noise bench's plan at
       tt with the source in each input port and with fourteen sources, one
       at each starving gate. On the design file of commit fec1982 the two
       gave 109.29 uV ± 1.49 % and 109.02 uV ± 1.48 %, 0.25 % apart
       (tdc_comparator, Own checks).
   * - 6
     - The trnoise sizing test fails by construction
     - ngspice interpolates trnoise linearly, so its density is
       2·NA²·NT·sinc⁴(f·NT), which is 0.78 of the flat value at f·NT = 0.2
       and 0.17 at 0.5.
     - medium
     - The Welch estimate is held to the sinc⁴ shape up to 0.1/NT, and NA
       to the thermal plateau of .noise. Flicker noise is left out, and the
       datasheet is to state it.
     - ``python -m gougeline.checks.noisesource`` holds each corner's
       source to S_v and T_w/10, and at tt a simulated source's Welch
       density to the sinc⁴ shape within 10 % per bin and its plateau to
       S_v within 5 % (tests/test_noisesource.py). In the run of .ci/run at
       commit 843cbc7 the worst bin lay +1.8 % off the shape and the
       plateau +0.7 % off S_v (tdc_comparator, Own checks).
   * - 7
     - Mode-7 energy at ff_hot is crowbar current
     - A slowly falling node drives a plain inverter. A probe gave 455 fJ
       per stage at ff_hot against 60 fJ of C·V², so 14 stages exceed 5 pJ
       and a C·V² law misses by 600 %.
     - high
     - delay_stage limits the second inverter's current with mn2, a narrow
       long-channel NMOS (L 1 um, W 0.3 um before the sizing, 1.19 um on
       the sizing of commit 7e3a842 and 0.75 um since commit fec1982) whose
       gate is node a alone.
       The option of starving it with the line's input is removed (second
       review, case 3). E_stage is taken from a simulated supply charge per corner,
       E(7) at ff_hot is a sizing constraint, and the starving W/L is sized
       at the slower of ss_cold and ff_hot.
     - tests/test_extracted_stage.py compares the supply charge of one
       ff_hot transition of the extracted delay_stage with C·vdd². The
       modes bench prints energy_m7_pj and energy_error_pct at every corner,
       ff_hot included, for the rows energy_m7 and energy_prediction. At
       commit 7e3a842, with the earlier clock, energy_m7 was 3.15 pJ at
       ff_hot against the 5 pJ limit, and energy_prediction held within
       ±30 % at every corner. At commit fec1982 energy_m7 is 2.761 pJ at
       ff_hot (tdc_comparator, Modes of tdc_comparator). At commit 36fc93a,
       with the hand sizes, a schematic-level probe with mn2 replaced by a
       2 um/0.13 um device took 173 fJ per cycle at ff_hot against 89 fJ
       for the 0.3 um/1 um mn2.
   * - 8
     - The VGA gain law leaves out r_o and g_mb
     - With g_m·r_o of 12 to 27, an 18 dB pair reads 2.3 dB to 4.7 dB below
       g_m·R_L/(1 + g_m·R_S/2) at every step and corner.
     - high
     - The law is the full degenerated half circuit, with g_m, g_mb and g_ds
       from the pair's operating point and the corner's rppd sheet
       resistance.
     - gain_step_error and a hand calculation at one step, not built yet
       (unbuilt:laws:vga-gain, unbuilt:tests:vga-hand-gain).
   * - 9
     - The quarter-width fault saturates a search of ±40 mV
     - The faulted offset is about 75 mV, so all 40 samples print the
       bound. signoff takes identical samples as an error, and the fault is
       not caught.
     - medium
     - The offset is read from the lines' time difference, without a
       search, and held to the input range (±250 mV), so it prints finite
       values that vary.
     - The quarter-width fault ([[fault]] quarter_width). Its six samples
       in ``signoff sim`` gave 71 mV to 90 mV, and offset_m7 failed on its
       figure. In ``signoff run signoff/comparator.toml --only faults`` at
       commit f395dab its 40 samples printed 68.3 mV to 93.5 mV, and
       offset_m7 failed on 101.6 mV (tdc_comparator, Offset of
       tdc_comparator).
   * - 10
     - The VGA's pending row would block every release
     - signoff judges a binding row only after extraction, so a VGA without
       layout keeps gain_step_error pending, and no release is cut while a
       row is pending.
     - medium
     - The VGA is laid out before the first release. Tiling, LEF, Verilog-A
       model and the front-end datasheet move to the next release.
     - The VGA layout, not built yet (unbuilt:vga:layout,
       vga:spec:gain_step_error).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 3 14 25 7 28 23

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The laws apply ΔV_in at each gate
     - Once the input is taken as vinp − vinn, the noise of a line pair of
       N stages is v_stage·√(2/N), twice what the paper's law gives. A
       design sized to 100 uV by that law has 200 uV between its inputs,
       and noise_prediction in the bench reads +100 %.
     - high
     - ΔV_in = vinp − vinn in every law, bench and row. Gain goes with
       (ΔV_in/2)², noise and offset go with √(2/N), and the detector's
       offset is referred to the input through N·A_t.
     - gougeline/engine/laws.py writes every law in sympy with
       ΔV_in = vinp − vinn, (ΔV_in/2)² in the gain, √(2/N) in the noise and
       the offset, and the detector's offset over N·A_t.
       tests/test_laws.py holds each law to a hand value and fails a value
       of twice or half of it. The benches set vinp and vinn to
       V_com ± ΔV_in/2 (gougeline/benches/function.py). The noise and
       offset benches set the inputs the same way, and they judge
       noise_prediction and the offset rows (tdc_comparator, Noise of
       tdc_comparator and Offset of tdc_comparator).
   * - 2
     - The arbiter can decide again during reset
     - With vinp above vinn, outp is high. The clock falls and linep resets
       first, so the NAND on the n side falls while linen is still high and
       outn gives a pulse.
     - high
     - outp and outn are gated with clk through matched gates, and the
       benches fail when either output rises while clk is low. The gating
       is built in phase_detector.
     - phase_detector gates outp and outn with clk through two identical
       pairs of a NAND2 and an inverter.
       tests/test_extracted_detector.py::test_outputs_low_while_clk_low
       drives the extracted detector at tt, ss_cold and ff_hot with clk
       falling while both inputs are high, then lets the inputs fall in
       either order, and fails if either output rises while clk is low.
       It also checks that the arbiter did decide again where the winning
       input falls first, so that the case is exercised, and
       tests/test_connectivity.py holds both outputs low for every input
       level while clk is low at switch level.
       The function bench counts the same on the extracted
       tdc_comparator (row outputs_in_reset, 0 at tt, ss_cold and ff_hot
       in `signoff sim signoff/comparator.toml function` at commit
       0a9fbbe). The decision bench prints nan for a cycle in which either
       output stands above vdd/2 from 0.5 ns after clk falls until clk rises
       again (gougeline/benches/decision.py, tests/test_decision.py). The
       modes bench judges each cycle the same way, so such a cycle makes its
       mode nan (gougeline/benches/modes.py), but tests/test_modes.py has
       no case of it.
   * - 3
     - A second inverter starved by the input lets an old decision survive
       reset
     - At ss_cold in mode 7 the inputs are close to equal for one cycle,
       and vinp = 0.85 V and vinn = 0.35 V are applied while the clock is
       low. The n taps fall through devices near threshold, linen is still
       high at the next rising edge, and outn wins.
     - high
     - The NMOS of the second inverter is gated by node a only.
     - delay_stage gates mn2 by node a alone, and the option of gating it
       with the input is removed. At ss_cold the extracted stage resets in
       0.49 ns to 0.52 ns for vin of 0.35 V, 0.6 V and 0.85 V, while its
       starved delay runs from 41 ns to 0.51 ns, on an earlier sizing
       (tests/test_extracted_stage.py). On the sizing of commit fec1982 it
       resets in 0.310 ns to 0.312 ns, while its starved delay runs from
       20.169 ns to 0.263 ns (tdc_comparator, Measured figures). The
       function bench steps the input from +250 mV to −250 mV between two
       mode-7 cycles, and the second decision followed the new sign on the
       extracted tdc_comparator at tt, ss_cold and ff_hot (row
       function_errors, 0, at commit 0a9fbbe).
   * - 4
     - The output common mode of the VGA drifts
     - A fixed bias through resistive loads puts the output near 0.48 V at
       ss_cold and at 0.72 V or more at ff_hot, where the starving devices
       of the comparator are close to threshold.
     - medium
     - A common-mode loop or a replica bias holds the output at 0.6 V. The
       vga_gain bench fails when the output common mode leaves a window
       that it states, which lies inside 0.4 V to 0.8 V.
     - The vga_gain bench at three corners, not built yet
       (unbuilt:vga:output-cm-loop).

Third round
-----------

The third review also worked through mode changes in the low phase, mode 0,
inputs of ±250 mV, metastability near ΔV_in = 0 and the reset of the taps
through the narrow NMOS of the second inverter, and found no fault in them.

.. list-table::
   :header-rows: 1
   :widths: 3 14 25 7 28 23

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With real degeneration the VGA lacks headroom for 18 dB
     - An output at 0.6 V leaves 0.48 V across the loads at ss_cold, which
       gives g_m·R_L of about 13.8 at 75 % of the weak-inversion g_m/I_D.
       At 18 dB only 0.15 is left for g_m·R_S/2, and halving R_S moves a
       step by 0.58 dB at ss_cold, 0.50 dB at tt and 0.22 dB at ff_hot,
       against a check at 0.5 dB.
     - high
     - The gain is set by the resistor ratio, with g_m·R_S/2 of at least 1
       at every corner. PMOS current sources beside the loads carry most of
       the current, and the ladder takes over range where needed. g_m is
       taken from the settled operating point. The common-mode loop has an
       NMOS input and is run through a power-up transient at ss_cold and
       ff_hot.
     - A test that the predicted shift of the halved-R_S fault exceeds
       1 dB at every corner, the VGA fault entry and the power-up run, not
       built yet (unbuilt:vga:cells, unbuilt:faults:vga-degeneration-halved,
       vga:spec:gain_step_error).
   * - 2
     - A clock of 50 % duty cannot run at F_max
     - In mode 7 at ss_cold t_d is 32 ns and t_reset is 4 ns. At
       1/(t_d + t_reset), which is 28 MHz, the high phase lasts 18 ns and
       ends before t_d, so no decision is made. A clock of 50 % duty
       decides only below about 15 MHz.
     - medium
     - F_max = 1/(2·max(t_d + t_w, t_reset)), with the width t_w of the
       output pulse stated. A short run at F_max and the slowest corner
       takes modes 1 and 7 with the sign alternating, and make retarget is
       held to that F_max.
     - F_max per mode and corner from the law in gougeline/engine/laws.py,
       written by gougeline size into design/comparator.json with t_w = 1 ns
       (55.09 MHz in mode 7 at ss_cold on the sizing of commit fec1982,
       tdc_comparator, Laws and calibration;
       tests/test_sizing.py checks it against t_d, t_w and t_reset by hand).
       The run at F_max and the datasheet are not built yet
       (unbuilt:make:retarget for the run at F_max,
       unbuilt:datasheet:comparator for t_w).
   * - 3
     - A nan from a mode without a decision is lost in an aggregate
     - With the ctl swap, modes 3 and 4 print nan. A post script that takes
       max() over the modes returns 12 for [3, 12, nan, nan, 8, 5, 9], and
       delay_prediction passes with the fault in place.
     - medium
     - The error of each mode is printed under the same name, and no post
       script takes max() or min() over the modes.
     - The modes post script prints delay_error_pct and energy_error_pct
       once per mode in mode order and reduces neither over the modes
       (gougeline/benches/modes.py). tests/test_modes.py takes away the
       decision of mode 1, 4 or 7, one at a time, and checks that
       delay_error_pct is nan for that mode alone and that its
       energy_error_pct is nan. Two modes without a decision, as under the
       ctl swap, have no test. The function bench's slowest_decision_ns
       and slowest_reset_ns are maxima over its cycles, but no row judges
       them, and a missing decision counts in function_errors. The ctl swap
       fault entry is built (Findings of the plan, finding 4).
   * - 4
     - Behind the clk gates, the count of outputs in reset cannot fail
     - A line that resets late is still high at the next rising edge, and
       the input favours it. The stale state of the arbiter shows one gate
       delay after clk rises and reads as a fast, correct decision.
     - low
     - The function bench also counts an output that rises before linep or
       linen has risen, and steps the input by ±10 mV in both orders.
     - The function bench counts an output that rises before linep or
       linen as a function error, with ±10 mV in both orders in modes 1
       and 7 (gougeline/benches/function.py, tests/test_function.py). On the
       extracted tdc_comparator it counted 0 at tt, ss_cold and ff_hot at
       commit 0a9fbbe. The decision bench prints nan for a cycle in which
       an output rises before either line (gougeline/benches/decision.py,
       tests/test_decision.py). The modes bench judges each cycle the same
       way, so such a cycle makes its mode nan, but tests/test_modes.py has
       no case of it.

Fourth round
------------

The drawn comparator proved far dearer to simulate than the plan assumed.
One clock period of the function bench took 26 times the plan's 3 s per
mode-7 cycle (make cost at commit 4435ecb), so the benches, their clocks and
the time budget of the plan were rewritten. On the comparator of commit
d0a2369 a deck of one mode-7 cycle of 50 ns at +10 mV and tt, run by hand and
not committed, had taken 102 s of ngspice CPU at a tstep of 20 ps with KLU,
26 s at 100 ps and 17.6 s at 200 ps. A fourth review read the changed
parts again, by hand, against the requirements, the plan, the documents of
the built design and a planning probe of the extracted comparator's cost.
Finding 6 came up while the plan was rewritten, before the review.

.. list-table::
   :header-rows: 1
   :widths: 3 14 25 7 28 23

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The budget is priced at an idle core, but CI runs two simulations
       at once
     - 590,000 iterations at 9.3 ms and 600 s of build come to 6,110 CPU
       seconds, 51 minutes on two cores at the idle rate. The same deck of
       make cost took 153 s with other runs beside it and 76 s alone, and a
       rate only 1.2 times slower uses up the reserve.
     - high
     - The lines are cut to 470,000 iterations and planned at 1.2 times the
       idle rate until the cost of an iteration with two runs side by side
       under ``taskset -c 0,1`` is measured, and are then derived again
       from it. Every run is counted with its operating point and
       start-up, and the wall time of .ci/run on two cores is recorded
       whenever a bench is added.
     - make cost (gougeline/checks/cost.py, tests/test_cost.py) adds up,
       per bench and corner, the Newton iterations that ngspice's rusage
       totiter prints for every bench run of a signoff run, the faults
       check's runs included. It runs each deck again, two at a time, for
       its CPU time with start-up, writes the page Simulation cost beside
       the lines of gougeline/checks/budget.toml, and exits 1 when a line
       is exceeded. The lines add up to 470,000 iterations. The cost of an
       iteration was measured on the decision deck at tt at commit d46b3b0:
       10.8 ms for one run alone and 16.7 ms for two runs under one
       ``taskset -c 0,1`` mask (a factor of 1.55, not 1.2), and budget.toml
       records both with the commit. The page Simulation cost derives the
       budget from the second figure and says by how much the lines exceed
       it, and it records the wall time of .ci/run on two cores and on all
       cores with the commit.
   * - 2
     - The drift bench at V_com = 0.4 V is cut off by a clock set from the
       0.6 V predictions
     - At ss_cold V_th is 0.36 V, so 0.4 V leaves 40 mV of overdrive and
       mode 7 takes 70 ns to 85 ns by hand. A high phase of 11.8 ns cuts
       off every run, and all 10 samples print nan. A fixed clock long
       enough for it would cost 70,000 to 270,000 iterations.
     - high
     - The laws predict the delay at each V_com. Each run stops once both
       lines have risen, bounded at ten times the prediction, ngspice
       chooses the step on the slow ramps, and the bench has a budget line
       of its own.
     - The offset_drift bench at three corners, not built yet
       (unbuilt:benches:offset_drift, unbuilt:stretch:offset_drift). Its
       line of 60,000 iterations stands in gougeline/checks/budget.toml.
   * - 3
     - noise_prediction fails CI at random in mode 1
     - Mode 1 rests on stage 1 alone. At K = 33 its variance has a
       standard error of 18 % (9 % on the rms), and a gain taken at ±1 mV
       adds 6 % at ff_hot. With a law error of +10 % in mode 1 about 7 % of
       CI runs would fail, because trnoise does not repeat.
     - medium
     - The gain is taken at ±10 mV, and runs that stop at tap 1 are added
       until stage 1 has enough samples. For every mode and corner three
       standard errors and the law's error must stay inside the 30 % of
       the row, which make noise-long checks.
     - The noise bench's short form at three corners in CI, with the gain
       at ±10 mV, 14 mode-7 cycles and 25 runs stopped at tap 1, and make
       noise-long. On the sizing of commit fec1982 the long form holds the
       law's error and three short-form standard errors within 30 % in 20
       of the 21 modes and corners (mode 2 at tt reaches 31.2 %), and it
       bounds the chance that a CI run fails noise_prediction at 0.65 %
       (tdc_comparator, Noise of tdc_comparator). An earlier allocation of
       12 mode-7 cycles and 36 stage-1 runs gave noise_m7 of 79.7, 68.7 and
       116.3 uV and noise_prediction from −12.5 % to +11.9 % in the run of
       .ci/run at commit 843cbc7 under ``taskset -c 0,1``, and commit
       b9000a2 moved the short form to 14 cycles and 25 runs.
   * - 4
     - A low phase sized to the reset alone lets set and the inputs change
       during reset
     - In mode 7 at ss_cold a low phase of 8.16 ns changes set 4.08 ns
       after clk falls, before the measured reset of 5.96 ns ends, so
       energy_m7 reads 8 % to 17 % low. From mode 6 to mode 7, ctl7 rises
       while tap 6 is still high for about 1.2 ns, longer than T_w of
       0.70 ns, and stage 7 fires in the low phase.
     - medium
     - The low phase first holds the reset of the mode just evaluated with
       a margin of 30 %. Then set and the inputs change, and clk rises once
       the decoder has settled. A cycle's energy window closes at the
       change.
     - gougeline/benches/clock.py writes every bench's clock from
       design/comparator.json. A high phase holds 1.3 times the slowest
       predicted decision of its mode, and at least that decision and the
       receiver's 1 ns pulse. After clk falls, set and the inputs wait 1.3
       times the slowest predicted reset of the mode just evaluated. clk
       then waits 4.05 ns where set changed, the time the decoder's slowest
       output piece takes to settle within 10 % of vdd at ss_cold on the
       extracted comparator (tests/cases/steps/decoder.json, from make
       step-case, 4.045 ns on the sizing before commit fec1982 and
       4.032 ns on that of commit fec1982), and 0.2 ns where only the
       inputs changed (tests/cases/steps/inputs.json). The modes bench
       closes a cycle's energy window at the next change.
       tests/test_clock.py fails a change
       of set and the inputs before the hold ends and a rise of clk before
       the decoder settles, each with the cycle named, and holds the
       committed decks to the predictions. tests/test_steps.py holds the
       waits to the committed cases, and tests/test_modes.py the energy
       window. The function and modes benches ran with this clock at three
       corners (signoff sim at commit d46b3b0): no function error and no
       output in reset, and every modes row met. They did again at commit
       fec1982 (tdc_comparator, Function of tdc_comparator and Modes of
       tdc_comparator). Under the earlier fixed clocks (commit be6465e) the
       function deck, an 80 ns period high for 40 ns with set and the
       inputs changed 20 ns after clk fell, simulated 1,720 ns, the modes
       deck, 20 ns low and 20 ns high with set and the inputs changed
       halfway through the low phase, 580 ns, and the decision deck, 10 ns
       low and 10 ns high at a tstep of 10 ps, 50 ns. With this clock they
       simulate 331.1 ns, 203.54 ns and 18.82 ns. Under the earlier clock
       of commit 7e3a842 the modes bench's energy window closed 10 ns into
       the low phase (30 ns in all), so it counted more leakage. At ff_hot
       that run's energies were 1 % to 4 % above those of the clock of
       commit d46b3b0, and energy_prediction reached +11.2 % in mode 1.
   * - 5
     - F_max rests on the mode-1 prediction, which is 22 % low
     - In mode 1 at ss_cold F_max = 1/(2·(2.214 ns + 1.0 ns)) is
       155.6 MHz, with a high phase of 3.21 ns. The measured decision takes
       2.70 ns (2.98 ns at 1 mV), so outp is high for 0.23 ns to 0.51 ns
       against the 1 ns assumed, and the run at F_max, which checks only
       the winner, passes.
     - medium
     - F_max is taken from the larger of the predicted and the measured
       t_d, and the run at F_max fails an output pulse shorter than t_w.
     - gougeline size still writes F_max from the predicted t_d alone
       (163.2 MHz in mode 1 at ss_cold in design/comparator.json at commit
       fec1982, where the modes bench measured 2.553 ns against 2.064 ns
       predicted). The
       measured t_d, the run at F_max of make retarget and the datasheet
       are not built yet (unbuilt:make:retarget,
       unbuilt:datasheet:comparator).
   * - 6
     - A decision bench clocked from the predictions cuts off a slow
       decision
     - At 1 mV the detector adds up to 0.6 ns near metastability. The
       mode-1 decision at ss_cold takes 2.98 ns against 2.21 ns predicted,
       so a high phase of 1.3 times the prediction (2.87 ns) ends first,
       and decision_m1 gets no value.
     - medium
     - The decision bench's high phase is at least 1.3 times the 5 ns
       limit of decision_m1.
     - gougeline/benches/decision.py takes the larger of 1.3 times the
       limit (6.5 ns) and the clock's rule for mode 1, and prints a
       decision past the limit as measured. tests/test_decision.py holds the
       rule, and tests/test_clock.py the committed deck. The decision bench
       ran with it at three corners (signoff sim at commit d46b3b0), and
       again at commit fec1982, where the slowest decision took 2.868 ns at
       ss_cold (tdc_comparator, Decision of tdc_comparator).
   * - 7
     - The trnoise interpolation loses more variance than the plan said
     - With NT = T_w/7 a window with sharp edges loses 6.7 % of its
       variance (about 0.47·NT/T_w), not the less than 3 % that the plan
       gave.
     - low
     - NT is a tenth of T_w at each corner, and the bench states the
       remaining bias of 4.7 % of the variance with its figures.
     - The sizing writes NT = T_w/10 for each corner, which
       ``python -m gougeline.checks.noisesource`` holds (Findings of the
       plan, finding 6). The noise bench prints the interpolation's bias,
       about 0.47·NT/T_w of a window's variance (−2.4 % on the rms), beside
       its figures, which it does not correct (tdc_comparator, Noise of
       tdc_comparator).
   * - 8
     - The short form cannot see a small correlation between stages
     - At K = 33 the correlation of adjacent increments has a standard
       error of about 0.17 per pair, while a correlation of 0.1 between
       neighbouring stages biases the mode-7 variance by about 17 %.
     - low
     - The long form checks that the stages are independent, with both
       estimators and the pooled correlation of all adjacent pairs.
     - make noise-long checks that the mean adjacent correlation lies
       within three of its standard errors of zero and that the spread at
       each tap agrees with the estimator. On the sizing of commit fec1982
       the mean correlations were +0.022, −0.012 and +0.004 at tt, ss_cold
       and ff_hot, each with a standard error of 0.029, and the spread
       agreed within −6.6 % to +8.0 % (tdc_comparator, Noise of
       tdc_comparator). The short form exits non-zero when its mean
       correlation lies beyond ±0.3.

The review also found the following sound by its own reading and hand work:

- the ctl swap under the new clocks, which still leaves modes 3 and 4 at nan
- the quarter-width fault at tt, whose offsets of 60 mV to 90 mV are finite,
  differ between samples and are found about 0.4 ns before the high phase
  ends
- the decision bench's high phase of 6.5 ns against the 2.98 ns decision
- the mode-1 high phase at ss_cold against the measured 2.70 ns
- noise_m7 at ff_hot, three standard errors inside 150 uV
- the detector's offsets of 0.04 mV in mode 7 and 0.3 mV in mode 1
- the gaps between the stages' windows against 2·NT

When the review was made, the project's own figures bore out the two high
phases. The decision bench's was 6.5 ns against 2.98 ns at ss_cold, and mode
1's 3.22 ns at ss_cold against the 2.70 ns that the modes bench measured at
commit 7e3a842. On the sizing of commit fec1982 they are 6.5 ns against
2.868 ns and 3.07 ns against 2.553 ns (tdc_comparator, Decision of
tdc_comparator and Modes of tdc_comparator). The ctl swap ran with the new
clocks in the signoff run of .ci/run at commit db94b4c, where modes 3 and 4
printed nan at each corner, as the review said. The quarter-width fault and
the noise bench have since been built. The fault's 40 samples printed finite
offsets of 68.3 mV to 93.5 mV that differ between samples, and the long form
of the noise bench puts noise_m7 at ff_hot with three short-form standard
errors at 132.4 uV (tdc_comparator, Offset of tdc_comparator and Noise of
tdc_comparator). The detector's offsets and the gaps between the windows
rest on the review alone.

Found while sizing
------------------

These came up while the comparator was drawn and sized and its benches were
run. They are numbered on from the third round's table.

.. list-table::
   :header-rows: 1
   :widths: 3 14 25 7 28 23

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 5
     - The function bench's 200 ps step lets the wrong line win
     - With the sized stage the function bench's first cycle (mode 1,
       +10 mV, ff_hot) brings linep 21.6 ps ahead of linen at a tstep of
       5 ps. At 150 ps and 200 ps the extracted comparator lets outn win
       that cycle, while 5 ps, 20 ps and 100 ps give outp. A coarse step
       can as well pass a decision that a fine one fails. On the sizing of
       commit 4a2fca4 the function bench at 200 ps counted one function
       error, in that cycle.
     - high
     - The decision bench runs at 20 ps, and the function and modes
       benches at 100 ps (gougeline/checks/steps.py,
       gougeline/benches/decks.py), each step chosen against a 5 ps
       reference on the extracted comparator. At commit 4a2fca4, with the
       earlier clock, the function bench at 100 ps gave the winner of a
       50 ps run in every cycle at every corner, with the decision within
       57 ps.
     - tests/cases/steps/finding5.json, written by make step-case on the
       extracted comparator of commit 580e4aa and again on the sizing of
       commit fec1982 (commit 493eaf9), runs that cycle from clk low at 5,
       20, 100, 150 and 200 ps. tests/test_steps.py holds that 100 ps gives
       outp with the lines within a quarter of their 5 ps difference, and
       that 150 ps and 200 ps still show the fault, a wrong winner or lines
       further off than at 100 ps. In the first case, on the sizing that
       commit 49c45eb still held, both let outn win. On
       the sizing of commit fec1982 the lines are 17.4 ps apart, 100 ps
       keeps them within 2.5 ps, and 150 ps and 200 ps let outp win with
       the lines 13.3 ps and 14.5 ps off (tdc_comparator, Own checks). The
       function bench at three corners on the extracted
       comparator covers the whole sequence (tdc_comparator, Function of
       tdc_comparator).
   * - 6
     - The stage's noise law needs mst in saturation until node a reaches
       V_M
     - Lowering V_M buys noise cheaply, and the first sizing runs drove it
       down until the .noise bias found mst in triode (V_DS 0.264 V against
       V_DSsat 0.272 V at tt).
     - medium
     - The sizing keeps mst 30 mV into saturation at V_M by the laws, and a
       round that the calibration still finds in triode is halved back
       towards the last calibrated round.
     - gougeline/engine/sizing.py, the calibration's saturation check
       (tests/test_calibration.py).
   * - 7
     - The vdd port on the top rail favours the p line
     - The port was labelled on the top rail at the input end, so the n line's
       first stage was fed through 69 ohm against the p line's 51 ohm (the
       extracted Metal2 and Metal3 from the port to each mp2). The p
       line led by about 2.6 ps at tap 1 (0.85 mV at the input in mode 1 at
       tt, and 1.5 mV at ff_hot, where A_t was then 1.7 ps/mV), and the
       decision bench let outp win at ff_hot at −1 mV. On the sizing of
       commit 4a2fca4 the function bench (at 50 ps) put tapp1 35.8 ps ahead
       at +10 mV and tapn1 29.6 ps ahead at −10 mV at tt, 66.5 ps and
       58.8 ps at ss_cold and 22.6 ps and 16.4 ps at ff_hot, a residue of
       3 ps to 4 ps in favour of the p line, 0.6 mV to 1.8 mV at the input
       in mode 1.
     - high
     - The vdd port is labelled halfway down the Metal3 join of the two
       rails at the input end (commit cafb04d). Until commit 241e184 the
       port was on the top rail.
     - The decision bench on the sizing of commit 4a2fca4, with the clock
       of 10 ns low and 10 ns high and a tstep of 10 ps
       (``signoff sim signoff/comparator.toml decision -j 3``, after
       make). With the top-rail feed (commit 34a98f4) it read 1.803 ns and
       2.043 ns at +1 mV and −1 mV at tt, 2.865 ns and 3.244 ns at ss_cold,
       and 1.348 ns and nan at ff_hot, where outp rose and outn did not.
       With the feed halfway down the join (commit cafb04d) it read
       1.850 ns and 1.840 ns, 2.979 ns and 2.962 ns, and 1.383 ns and
       1.371 ns. On the comparator of commit fec1982 the residue of the
       lines at tap 1 is 0.7 ps to 1.1 ps (tdc_comparator, Floorplan).

   * - 8
     - The noise law's window is too short
     - The law averaged mst's noise over T_w, node a's fall to V_M. The
       stage's delay responds to its gate from before its input's edge
       until its output rises, over a rounder and longer window. On the
       sizing of commit 5dde811 one schematic-level stage at tt with trnoise
       on its gate jittered by 0.371 ps rms over 299 cycles, against 0.492 ps
       by the law, and a trial of the noise bench on the extracted
       comparator (8 mode-7 cycles each at tt and ff_hot) read 11 % to 25 %
       under the law in every mode. The short form's standard error is 6 %
       to 9 % per mode, so noise_prediction's margin of three standard
       errors plus the law's error could not be held.
     - high
     - The calibration applies fourteen contiguous 10 mV pulses to the gate
       of the calibrated stage and takes the noise window T_n = (∫h)²/∫h² of
       the delay's sensitivity h, which it holds within 5 % of the two-input
       A_t through ∫h. v_stage = √(S_v/(2·T_n)). T_n was 1.46, 1.27 and 1.61
       times T_w at tt, ss_cold and ff_hot. The stage was sized again with
       a noise_m7 margin of 25 %, three short-form standard errors and 7 %
       for the law (commit fec1982), after commit f4c524d took T_n into the
       calibration. The sizing before it (design/comparator.json at commit
       7e3a842) averaged mst's noise over T_w with a margin of 15 % and
       bound on noise_m7 at 127.0 uV, with mst 2.625 um, mcl 1.74 um and
       mn2 1.19 um. With T_n 1.34 to 1.86 times T_w at the new sizes the
       same load gives less noise by the law, so the new sizing took load
       off node a in spite of the larger margin. mcl and mn2 became
       narrower, V_M at ff_hot rose from 0.695 V to 0.743 V, and energy_m7
       fell from 3.155 pJ to 2.83 pJ. Its passes with make wiring started
       from the wiring of the sizing before (node a 13.2 fF, taps 35.0 fF
       on average).
     - noise_prediction at three corners in CI, and make noise-long, which
       holds the law's error and three short-form standard errors within
       30 % for every mode and corner. Its run on the sizing of commit
       fec1982 found the law within −4.6 % to +6.4 % of 100 cycles per
       corner, and held 20 of the 21 modes and corners. Mode 2 at tt
       reaches 31.2 % (tdc_comparator, Noise of tdc_comparator).
   * - 9
     - The input wiring couples to tap 1
     - The extracted tdc_comparator of commit fec1982 joins vinp to tapp1
       through 15.6 fF (four pieces of 3.9 fF each) and vinn to tapn1 alike,
       against 23 fF from vinp to vss. Tap 1's edge of 1.2 V therefore
       kicks the input, and a noise source at the input port reaches tap 1
       through the wiring as well as through the starving gates, a path
       that the devices' own noise does not have.
     - medium
     - None yet. The coupling stays in the layout until the kickback bench
       measures it; the noise bench's figures include it.
     - The kickback bench (signoff/pending, unbuilt:benches:kickback).
   * - 10
     - The offset law counts only the starving devices' threshold
     - The law gives a mode-7 offset sigma of 1.88 mV at every corner from
       A_VT of mst alone, and the detector's time offset. The 40 fixed-seed
       samples of offset_m7 on the extracted comparator of commit fec1982
       gave 3.15, 2.85 and 4.03 mV at tt, ss_cold and ff_hot, of which the
       stages alone (the time difference at tap 7) gave 2.95, 2.65 and
       3.85 mV. The kit's mismatch also moves the mobility, the width and
       the length of every device, and the second inverter's switching
       point, whose spread is referred to the input through the stage's
       gain and so grows where A_t is lowest (ff_hot). offset_m7 reads
       13.81 mV at ff_hot against 15 mV, an 8 % margin where the sizing
       asked for 10 %.
     - medium
     - None yet. The row is met at every corner with fixed seeds, so the
       figure does not move between runs. A law with every device's
       mismatch coefficients, and a re-size on it, would restore the
       margin; it needs the calibration to simulate the stage's delay
       sensitivity to each device.
     - offset_m7 and offset_m7_extremes at three corners; the Pelgrom
       prediction beside the simulated sigma (tdc_comparator, Offset of
       tdc_comparator). With the cubic reading of commit 79d4d0b the
       samples give 3.162, 2.858 and 4.060 mV, and offset_m7 13.93 mV at
       ff_hot, a 7 % margin.
   * - 11
     - The multiplexers' mismatch dominates the mode-1 offset
     - In the same samples the lines' time difference holds a skew of the
       two multiplexer paths that the taps do not: sample 1 at tt has
       23 ps in mode 7 and 39 ps in mode 1, where the nominal comparator
       has 1 ps or less. Over 40 samples at tt it adds 1.1 mV to the
       mode-7 offset sigma (2.95 mV at tap 7, 3.15 mV at the lines) and
       7.5 mV to mode 1's (7.19 mV at tap 1, 10.41 mV at the lines), since
       mode 1 refers it through one stage's gain. The law leaves the
       multiplexers out.
     - low
     - None yet. No binding row is in mode 1, and the sigma ratio that
       the goal holds (3.31) only grows with it. Wider multiplexer devices
       would cut it at the cost of tap loading and energy.
     - offset_sigma_m1 and offset_sigma_ratio at tt; the offset benches
       print the offset at the mode's last tap (offset_stages_mv) beside
       the lines'.
   * - 12
     - The comparator's simulation overruns the plan's time on two cores
     - With the offset benches and the quarter-width fault, .ci/run under
       ``taskset -c 0,1`` at commit 0f053a0 took 3,502 s (58.4 min; the
       spec check 2,412 s, the faults check 566 s) against the plan's 52
       minutes, on Magic's full RC extraction. Two simulations side by side
       there cost about 16 ms per Newton iteration, where the plan took
       11 ms, and the reset, kickback and drift benches are still to come.
     - high
     - Since commit f310378 the benches simulate a reduced RC netlist that
       keeps the resistance of every path and treats both lines alike: the
       nets that hold still while clk is high merged, the supplies' bulk
       terminals at the ports and wire nodes under 0.1 ps eliminated
       (tdc_comparator, Netlist of the benches). An iteration costs about
       0.55 of the full netlist's. Since commit a106853 each bench reduces
       signoff's extraction in its own run folder (finding 19). The
       two-core .ci/run at commit c48e1ec, with the reset, kickback and
       drift benches, took 52.9 minutes, still over the plan's 52
       (unbuilt:ci:two-cores-within-52-min). Shorting every wire resistor under a
       threshold was tried first (commit fbc4350, reverted in ec1641e). At
       30 ohm it kept 478 of 1,280 nodes and all 1,678 fF, and an
       iteration cost a third, but it broke the lines'
       mirror symmetry: resistors of mirrored pieces fall on either side
       of the threshold. The nominal mode-7 offset at tt, −0.06 mV on the
       full netlist, read −0.08, −0.89, +0.25, +0.37 and +0.01 mV at 10,
       20, 30, 50 and 100 ohm, and every one of 40 mismatch samples moved
       by +0.26 mV to +0.39 mV at 30 ohm (scratch runs of the offset
       bench's decks on the reduced netlists, not committed). Only 100 ohm, which shorts all
       but 8 resistors and so is no longer an RC netlist, kept the
       symmetry, with the lines 1.7 % early.
     - The two-core .ci/run, whose wall time the closing of each issue
       records (gougeline/checks/budget.toml, ci_two_cores), and make
       reduction-case (tests/cases/reduction), which holds the reduced
       netlist against the full one at tt. Its first run, at commit
       9ce08a1, moved sample 3 of offset_m1 by 0.060 mV against the case's
       gate of 0.05 mV; the run kept, at commit a106853, holds every gate.
   * - 13
     - The first detector sizing decides 1 ps too late at ss_cold
     - A first sizing of phase_detector, with 1 um arbiter devices, a
       0.5 um nmos in the clk gate and a 1 um filter pmos, was extracted
       and run through the detector test's deck while the cell was drawn,
       and was not committed. It took 400 ps for t_pd at tt and 683 ps at
       ss_cold, and at ss_cold a separation of 1 ps was not decided within
       the 1.4 ns left in the clk-high phase.
     - medium
     - The arbiter devices are 3 um (pmos) and 4 um (nmos), the clk gate's
       nmos 1 um and the filter pmos 2 um, against the 17 fF of wiring on
       qp and qn.
     - tests/test_extracted_detector.py. At commit fec1982 t_pd is 233 ps
       at tt and 385 ps at ss_cold, and 1 ps is decided at every corner
       (tdc_comparator, Measured figures, Phase detector).
   * - 14
     - Taps run the whole length of the line in both channels
     - When every tap ran the whole length of the line in both routing
       channels (commit d0a2369), tapp1 carried 77 fF of wiring.
     - medium
     - Each tap runs to the multiplexer on a track of the nmos channel
       only, with a short track of the pmos channel and a link at each end
       (commit c333e7b).
     - make wiring. In design/wiring.json tapp1 carries 46 fF and tapp7
       22 fF (tdc_comparator, Floorplan).
   * - 15
     - vdd rails joined at one end starve the n line
     - With the rails joined right of the detector only (commit d0a2369),
       the n line's supply ran the length of the comparator twice, and its
       first stage was about 25 ps slower than the p line's. At tt tap 1 of
       the faster line led by 112 ps at +10 mV and by 61 ps at −10 mV. At
       commit c333e7b the function bench counted two wrong decisions at
       ff_hot, both in mode 1 at −10 mV.
     - high
     - The rails are joined at both ends, and each line's NWell ring is
       tied to its rail at both of its ends (commit 0a9fbbe). The leads
       became 86 ps and 75 ps, a residue of about 5 ps in favour of the p
       line, and in mode 7 linep and linen led by 503 ps and 485 ps
       (function bench records). The residue that remained is finding 7.
     - The function bench at three corners, with no function error at
       commit fec1982 (tdc_comparator, Function of tdc_comparator).
   * - 16
     - The cells' delays leave out the wiring of the drawn lines
     - Before the drawn wiring was counted (commit 0a9fbbe), mode 7 at
       10 mV decided in 11.8 ns at tt on the extracted comparator, where
       seven delay_stage cells, t_mux and t_pd added up to 6.98 ns.
     - high
     - make wiring writes the wiring of the lines, the multiplexers and
       the detector to design/wiring.json, and the calibration and the
       fixed path put it on node a, every output and each internal net.
     - delay_prediction in the modes bench. At commit fec1982 mode 7 took
       5.448 ns at tt against 5.431 ns predicted (tdc_comparator, Modes of
       tdc_comparator).
   * - 17
     - The modes bench overruns its share of the time budget
     - The modes deck took 26,042 Newton iterations in the signoff run of
       .ci/run at commit 3255581 (8,668, 8,957 and 8,417 at tt, ss_cold
       and ff_hot), 26,056 in the two-core run at commit 0f33595 and
       26,042 in the two-core run at commit 0f053a0, against its share of
       26,000.
     - low
     - None yet. A decoder wait of 4.04 ns, which the decoder case of the
       sizing of commit fec1982 allows, gave 26,236, and
       ``.option noopiter`` gave 26,135. The counts of one deck moved by
       about 100 iterations between runs and with small changes of the
       clock.
     - make cost (Simulation cost), and signoff/pending
       (unbuilt:cost:modes-within-line).
   * - 18
     - The quarter-width fault overruns its line of the time budget
     - The late p line lengthens every faulted run by about 1.3 ns, and
       each step of a faulted run is held by tmax. At commit f395dab the
       40 faulted samples took 30,574 Newton iterations and 572 s of
       ngspice CPU, and in the two-core .ci/run at commit 0f053a0 30,846,
       against 25,000. With the ctl swap's 24,186 the faults line took
       55,032 against 50,000.
     - low
     - None yet. The bench finds its operating point by source stepping,
       which saves about 50 iterations per sample against gmin stepping.
       Coarser steps were measured on the first faulted sample and on the
       first sample at tt (scratch runs at commit 79d4d0b, not committed).
       A 50 ps step cut the faulted session from 685 to 561 iterations,
       which still leaves the 40 samples near 26,000 with their operating
       points, and moved the tt sample's reading 0.050 mV from 5 ps. A
       60 ps step cut it to 482 (about 23,000 for 40 samples), and moved
       the tt sample 0.059 mV, past the 0.05 mV that the offset case holds.
       The step stays at 40 ps.
     - make cost (Simulation cost), and signoff/pending
       (unbuilt:cost:quarter-width-within-line).
   * - 19
     - signoff's own extracted netlist cannot serve a layout fault
     - With ``extracted`` naming the reduced netlist, make had to run
       ``signoff extract`` before the sign-off, and that command refuses a
       layout that does not match its schematic. In the two-core .ci/run
       at commit f310378 the builds of detector_short, detector_short_top
       and quarter_width failed there ("the ports outp and outn are
       shorted", "W=0.615 in the layout"), which the faults check counts as
       no catch.
     - high
     - Every bench reduces the netlist that signoff hands it, in its own
       run folder (gougeline/parasitics.py, commit a106853), and the
       function, decision and modes decks run as commands for that
       (gougeline/benches/deckrun.py, commit adff0f2). signoff extracts the
       faulted layout itself, so each fault is reduced as it was drawn.
     - the faults check of .ci/run; tests/test_parasitics.py and
       tests/test_deckrun.py.
   * - 20
     - The kickback comes from the tap 1 wire, not from the starving gates
     - With 10 kohm in each input, a mode-7 decision at tt moves vinp by
       96.7 mV and vinn by 97.1 mV, and vinp − vinn by 5.8 mV (+10 mV) and
       6.8 mV (−10 mV) (kickback bench, tests/cases/kickback). The
       starving gates' overlap and Miller charge account for about 11 mV of
       the common kick; the rest is the 15.64 fF between the tap 1 wire and
       the input wire (finding 9), which a run with those capacitors zeroed
       confirmed (11.7 mV).
     - medium
     - None yet. A grounded shield or a wider space between the tap 1 wire
       and the input wire would remove most of it; the row is a stretch
       row without a limit.
     - kickback bench at three corners; the hand calculation in
       tests/test_kickback.py (100.3 mV against 96.7 mV at tt).
   * - 21
     - The lines reset too slowly for the benches' clock at ss, 1.08 V and 125 °C
     - In make crossings at commit adff0f2, of the sizing before commit
       e630082, the mode-7 lines reset in 9.36 ns at that crossing against
       the 9.34 ns that the function deck holds after clk falls, 1.3 times
       the 7.18 ns predicted at ss_cold. The last cycle of the function
       bench counts as an error, and in five other cycles set and the
       inputs change up to 0.10 ns before a line has reset. Every decision
       was correct.
     - medium
     - None yet. The clock rule and the sizing's predictions cover the
       three signed-off corners only. Predicting the reset at that crossing
       too, or a crossing deck with its own clock, would mend the bench.
       With the present sizing mode 7 decides wrongly there at the
       datasheet's least mode-7 F_max of 47.13 MHz, so its F_max at that
       crossing is lower (Crossings).
     - make crossings, and signoff/pending
       (unbuilt:crossings:ss_hot_low-reset).
   * - 22
     - The predicted gain at V_com = 0.8 V reads high
     - At 0.8 V the starving device leaves saturation before node a
       reaches V_M, while its sweep is taken at V_DS = vdd/2, so the slope
       of the lines' time difference at sample 1 lies 29 %, 37 % and 18 %
       under the predicted gain at tt, ss_cold and ff_hot. The offset
       benches' shortcut read −9.44 mV against −13.31 mV by the two-point
       form at tt (tests/cases/drift).
     - medium
     - The drift bench takes the two-point form at 0.8 V and the shortcut
       at 0.4 V and 0.6 V, where it lies within 0.11 mV and 0.3 mV of the
       two-point form. The law itself is unchanged.
     - tests/cases/drift and tests/test_drift.py.
   * - 23
     - The drift bench overruns its line of the time budget
     - Two samples at each corner took 3,489 Newton iterations per sample
       and corner on average (signoff sim at commit adff0f2 with the
       bench's files), about 104,700 for ten samples at three corners
       against 60,000. A decision at 0.4 V and ss_cold takes 64 ns, and
       the two-point form at 0.8 V needs a second run.
     - low
     - None yet. ngspice chooses the step at 0.4 V with reltol = 1e-4,
       half the iterations of 1e-5, and one operating point at 0.6 V
       serves as the nodeset of every run.
     - make cost (Simulation cost).
   * - 24
     - Source stepping alone can leave the operating point to ngspice's transient search, which need not end
     - On the reduced netlist of one extraction, sample 8 of offset_m7 at ss_cold failed source
       stepping with singular matrices, and ngspice went on to its transient operating point,
       which ran 27 minutes of CPU without an end in the two-core .ci/run at commit adff0f2. The
       retry with gmin stepping never started, since ngspice did not exit. The same deck with
       gmin stepping found the point in 160 iterations; a transient operating point bounded to
       50 ps did not end either.
     - high
     - The operating points of the offset, reset, kickback and drift benches take ngspice's
       own order, gmin stepping then source stepping (commit 6c6006f), at about 50 more
       iterations per sample than source stepping alone.
     - the offset and drift benches at three corners in .ci/run; tests/test_offset.py.
   * - 25
     - The noise law and bench counted only starving devices
     - noise_m7 of the sizing of commit fec1982 is 267.7 uV at ff_hot with
       every device counted.
     - high
     - Both count every device. The comparator is resized to 196.6 uV at
       ff_hot (two-core .ci/run at df3661c) and listed unmet; 135.4 uV by
       the laws needs twice the stage delay, past CI's 60 minutes.
     - noise bench; tests/cases/devicenoise.
