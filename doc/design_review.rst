Review of the plan
==================

The plan is the document "gougeline architecture". The faults found in it
are listed in the document "Design review of the plan", whose numbering the
tables keep. The first table holds the findings of the first review. The
second and third tables hold the cases of a second review and the findings of
a third, both made by reading the plan, and the third review also worked cases
by hand. The plan cites them as "second review, case N" and "third review,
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
     - ``python -m gougeline characterise --corners tt --jobs 1`` times one
       extracted transition of delay_stage: 0.34 s to 0.44 s of CPU at a
       tstep of 20 ps and 1.13 s to 1.23 s at 5 ps (doc/comparator.md,
       Measured figures). make cost on the drawn
       comparator and the CI wall time on two cores are not built yet
       (unbuilt:make:cost).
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
       derived figure.
     - The modes bench at every corner, not built yet
       (unbuilt:benches:modes).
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
     - The ctl swap fault, tried with ``signoff run --only faults``, not
       built yet (unbuilt:faults:ctl-swap).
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
       long-channel NMOS (W 0.3 um, L 1 um) whose gate is node a alone.
       The option of starving it with the line's input is removed (second
       review, case 3). E_stage is taken from a simulated supply charge per corner,
       E(7) at ff_hot is a sizing constraint, and the starving W/L is sized
       at the slower of ss_cold and ff_hot.
     - tests/test_extracted_stage.py compares the supply charge of one
       ff_hot transition of the extracted delay_stage with C·vdd². The rows
       energy_m7 and energy_prediction at ff_hot are not built yet
       (comparator:spec:energy_m7, comparator:spec:energy_prediction).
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
     - The search is bounded by the input range (±250 mV) and starts from
       the Δt estimate, so it prints finite values that vary.
     - The quarter-width fault, tried with ``signoff sim`` first, not built
       yet (unbuilt:faults:quarter-width).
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
     - Law tests in sympy against hand values, not built yet
       (unbuilt:laws:delta-vin-full-difference). The noise_prediction and
       offset rows are not built yet either (comparator:spec:noise_prediction,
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
       0a9fbbe). The decision and modes benches, which must fail in the
       same case, are not built yet (unbuilt:benches:outputs-low-in-reset).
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
     - Post-script tests with the nan first, in the middle and last, and
       the ctl swap fault entry, not built yet
       (unbuilt:checks:post-scripts, unbuilt:faults:ctl-swap).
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
       commit 0a9fbbe. The decision and modes benches, which must fail in
       the same case, are not built yet
       (unbuilt:benches:outputs-low-in-reset).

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
     - With the sized stage a mode-1 cycle at +10 mV and ff_hot brings
       linep 21 ps to 25 ps ahead of linen. At a tstep of 200 ps the
       extracted comparator let outn win the first cycle, while 100 ps,
       50 ps and 20 ps gave outp. A coarse step can as well pass a
       decision that a fine one fails.
     - high
     - The function bench runs at 100 ps (gougeline/benches/decks.py). At
       100 ps every cycle at every corner had the winner of a 50 ps run,
       with the decision within 57 ps, for 10 minutes of CPU per corner
       against 14 to 28 minutes at 50 ps.
     - The function bench at three corners on the extracted comparator
       (doc/comparator.md, Function of tdc_comparator).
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

