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
       tstep of 20 ps and 1.13 s to 1.23 s at 5 ps (doc/comparator.md,
       Measured figures). make cost counts the Newton iterations of every
       bench run of a signoff run against the lines of the time budget
       (fourth round, finding 1). The wall time of CI on two cores is not
       measured yet.
   * - 2
     - Probit noise is too coarse and does not repeat
     - 200 decisions give a standard error of 12 %. With a perfect model,
       11 estimates held within ±30 % miss on 15 % of runs, and on 46 % with
       a bias of 10 %. trnoise differs between runs even with a fixed seed.
     - high
     - The time difference at the taps is taken over 100 cycles or more
       (7 % standard error), and mode-7 noise is sized for 100 uV or less.
       Probit stays as a second method at one point.
     - A test of jitter against probit at mode 1 and tt, not built yet
       (unbuilt:tests:jitter-against-probit).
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
       corners, with the clock of fourth round, finding 4. Its figures in
       tdc_comparator, Modes of tdc_comparator, were taken at commit
       7e3a842 with the earlier clock, 20 ns high and 20 ns low.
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
       within 0.15 percentage points of the clean run's.
   * - 5
     - trnoise cannot be placed at each starving gate
     - signoff simulates the flat extracted netlist, in which all starving
       gates of a line share one net.
     - high
     - One trnoise source is placed in series with each input port, with
       the density of one device. Each stage samples it in its own window.
     - A schematic-level test of per-gate against per-port sources within
       10 %, not built yet (unbuilt:tests:trnoise-placement).
   * - 6
     - The trnoise sizing test fails by construction
     - ngspice interpolates trnoise linearly, so its density is
       2·NA²·NT·sinc⁴(f·NT), which is 0.78 of the flat value at f·NT = 0.2
       and 0.17 at 0.5.
     - medium
     - The Welch estimate is held to the sinc⁴ shape up to 0.1/NT, and NA
       to the thermal plateau of .noise. Flicker noise is left out, and the
       datasheet is to state it.
     - The noise sizing test, not built yet
       (unbuilt:tests:trnoise-density, unbuilt:checks:noise-sizing).
   * - 7
     - Mode-7 energy at ff_hot is crowbar current
     - A slowly falling node drives a plain inverter. A probe gave 455 fJ
       per stage at ff_hot against 60 fJ of C·V², so 14 stages exceed 5 pJ
       and a C·V² law misses by 600 %.
     - high
     - delay_stage limits the second inverter's current with mn2, a narrow
       long-channel NMOS (L 1 um, W 0.3 um before the sizing and 1.19 um
       after it) whose gate is node a alone.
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
       ±30 % at every corner (tdc_comparator, Modes of tdc_comparator).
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
       figure (doc/comparator.md, Offset of tdc_comparator).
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
       V_com ± ΔV_in/2 (gougeline/benches/function.py). The noise_prediction
       and offset rows are not built yet (comparator:spec:noise_prediction,
       comparator:spec:offset_m7).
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
       starved delay runs from 41 ns to 0.51 ns
       (tests/test_extracted_stage.py). The function bench steps the
       input from +250 mV to −250 mV between two mode-7 cycles, and the
       second decision followed the new sign on the extracted
       tdc_comparator at tt, ss_cold and ff_hot (row function_errors, 0,
       at commit 0a9fbbe).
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
       (50 MHz in mode 7 at ss_cold, doc/comparator.md, Laws and calibration;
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
the time budget of the plan were rewritten. A fourth review read the changed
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
     - The noise bench in its short and long forms, not built yet
       (unbuilt:benches:noise, comparator:spec:noise_prediction,
       unbuilt:make:noise-long).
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
       step-case), and 0.2 ns where only the inputs changed
       (tests/cases/steps/inputs.json). The modes bench closes a cycle's
       energy window at the next change. tests/test_clock.py fails a change
       of set and the inputs before the hold ends and a rise of clk before
       the decoder settles, each with the cycle named, and holds the
       committed decks to the predictions. tests/test_steps.py holds the
       waits to the committed cases, and tests/test_modes.py the energy
       window. The function and modes benches ran with this clock at three
       corners (signoff sim at commit d46b3b0, in tdc_comparator, Function
       of tdc_comparator and Modes of tdc_comparator): no function error
       and no output in reset, and every modes row met.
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
       (155.6 MHz in mode 1 at ss_cold in design/comparator.json). The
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
       ran with it at three corners (signoff sim at commit d46b3b0, in
       tdc_comparator, Decision of tdc_comparator).
   * - 7
     - The trnoise interpolation loses more variance than the plan said
     - With NT = T_w/7 a window with sharp edges loses 6.7 % of its
       variance (about 0.47·NT/T_w), not the less than 3 % that the plan
       gave.
     - low
     - NT is a tenth of T_w at each corner, and the bench states the
       remaining bias of 4.7 % of the variance with its figures.
     - The trnoise density test and the noise bench, not built yet
       (unbuilt:tests:trnoise-density, unbuilt:checks:noise-sizing,
       unbuilt:benches:noise).
   * - 8
     - The short form cannot see a small correlation between stages
     - At K = 33 the correlation of adjacent increments has a standard
       error of about 0.17 per pair, while a correlation of 0.1 between
       neighbouring stages biases the mode-7 variance by about 17 %.
     - low
     - The long form checks that the stages are independent, with both
       estimators and the pooled correlation of all adjacent pairs.
     - make noise-long, not built yet (unbuilt:make:noise-long).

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

Of these the project's own figures bear out the two high phases. The decision
bench's is 6.5 ns against 2.98 ns at ss_cold (tdc_comparator, Decision of
tdc_comparator), and mode 1's is 3.22 ns at ss_cold against the 2.70 ns that
the modes bench measured at commit 7e3a842. The other items rest on the
review alone, since the quarter-width fault and the noise bench are not built.
The ctl swap ran with the new clocks in the signoff run of .ci/run at commit
db94b4c, where modes 3 and 4 printed nan at each corner, as the review said.

Found while sizing
------------------

These came up while the sizing engine was built and its comparator was
simulated. They are numbered on from the third round's table.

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
       can as well pass a decision that a fine one fails.
     - high
     - The decision bench runs at 20 ps, and the function and modes
       benches at 100 ps (gougeline/checks/steps.py,
       gougeline/benches/decks.py), each step chosen against a 5 ps
       reference on the extracted comparator. At commit 4a2fca4, with the
       earlier clock, the function bench at 100 ps gave the winner of a
       50 ps run in every cycle at every corner, with the decision within
       57 ps.
     - tests/cases/steps/finding5.json, written by make step-case on the
       extracted comparator of commit 580e4aa, runs that cycle from clk low
       at 5, 20, 100, 150 and 200 ps. tests/test_steps.py holds that
       100 ps gives outp with the lines within a quarter of their 5 ps
       difference, and that 150 ps and 200 ps still show the fault, a wrong
       winner or lines further off than at 100 ps. In the case both let
       outn win. The function bench at three corners on the extracted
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
       first stage was fed through 69 ohm against the p line's 51 ohm. The p
       line led by about 2.6 ps at tap 1 (0.85 mV at the input in mode 1 at
       tt, 1.5 mV at ff_hot), and the decision bench let outp win at ff_hot
       at −1 mV.
     - high
     - The vdd port is labelled halfway down the Metal3 join of the two
       rails at the input end.
     - The decision bench at three corners on the extracted comparator
       (doc/comparator.md, Decision of tdc_comparator).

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
       for the law (commit fec1982).
     - noise_prediction at three corners in CI, and make noise-long, which
       holds the law's error and three short-form standard errors within
       30 % for every mode and corner. Its run on the sizing of commit
       fec1982 found the law within −4.6 % to +6.4 % of 100 cycles per
       corner, and held 20 of the 21 modes and corners. Mode 2 at tt
       reaches 31.2 % (doc/comparator.md, Noise of tdc_comparator).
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
       prediction beside the simulated sigma in doc/comparator.md (Offset
       of tdc_comparator).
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
     - None yet. The plan's next lever is a reduced RC netlist. Shorting
       every wire resistor under a threshold was tried (commit fbc4350,
       reverted in ec1641e). At 30 ohm it kept 478 of 1,280 nodes and all
       1,678 fF, and an iteration cost a third, but it broke the lines'
       mirror symmetry: resistors of mirrored pieces fall on either side
       of the threshold. The nominal mode-7 offset at tt, −0.06 mV on the
       full netlist, read −0.08, −0.89, +0.25, +0.37 and +0.01 mV at 10,
       20, 30, 50 and 100 ohm, and every one of 40 mismatch samples moved
       by +0.26 mV to +0.39 mV at 30 ohm (scratch runs of the offset
       bench's decks on the reduced netlists, not committed). Only 100 ohm, which shorts all
       but 8 resistors and so is no longer an RC netlist, kept the
       symmetry, with the lines 1.7 % early. A reduction that keeps both
       the resistance of every path and the symmetry (series resistors
       merged through nodes of small capacitance) is needed.
     - The two-core .ci/run, whose wall time the closing of each issue
       records (gougeline/checks/budget.toml, ci_two_cores).
