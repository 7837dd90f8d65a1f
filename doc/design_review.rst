Review of the plan
==================

The plan is the document "gougeline architecture". The faults found in it
are listed in the document "Design review of the plan", whose numbering the
first table keeps. The second table holds the cases of a second review of the
plan. A fix that is not built yet stands in signoff/pending under the key given
in its row, and no limit was eased to close any finding or case.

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
       The option of starving it with the line's input is removed (case 3
       below). E_stage is taken from a simulated supply charge per corner,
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

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 3 40 22 35

   * - #
     - Case
     - Status
     - Rule or fix
   * - 1
     - The laws take ΔV_in as half the input difference, so the noise and
       offset figures come out at half their true value and a row can pass
       at twice its limit.
     - Not built yet. The rule is in the design description, and the laws
       and benches stand as unbuilt:laws:delta-vin-full-difference.
     - ΔV_in = vinp − vinn in every law, bench and row. Noise and offset of
       a line pair go as v_stage·√(2/N), and the detector's offset is
       referred through the line's total delay slope, with N counted once.
   * - 2
     - During reset the lines fall at different speeds, so the arbiter can
       decide again and pulse the wrong output while both should be low.
     - Not built yet. The rule is in the design description, with
       unbuilt:phase_detector:outputs-gated-by-clk and
       unbuilt:benches:outputs-low-in-reset.
     - Both final outputs are gated with clk through matched gates. The
       decision and modes benches fail if either output rises while clk is
       low.
   * - 3
     - A second inverter whose NMOS is starved by the line's input resets
       slowly at a low input, so the previous decision can survive into the
       next cycle.
     - Fixed by design in delay_stage, where mn2 is gated by node a alone
       and the input-gated option is removed. At ss_cold the extracted
       stage resets in 0.49 ns to 0.52 ns for vin of 0.35 V, 0.6 V and
       0.85 V, while its starved delay runs from 41 ns to 0.51 ns
       (tests/test_extracted_stage.py). The full-range input step of the
       modes bench is not built yet
       (unbuilt:benches:modes-full-range-step).
     - The modes bench steps the input across its full range between two
       cycles, and the second decision must follow the new sign.
   * - 4
     - Nothing holds the VGA's output common mode at 0.6 V, so the
       comparator's input common mode drifts with supply, process and
       resistor corner.
     - Not built yet. The rule is in the design description, with
       unbuilt:vga:output-cm-loop.
     - A replica bias or a common-mode loop holds the output at 0.6 V over
       supply, process and resistor corners. The vga_gain bench fails when
       the output common mode leaves the window that it states.
