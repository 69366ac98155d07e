Design review
=============

Findings R1 to R10 come from the review of the plan that preceded the design work, and the plan was
fixed for each. Cases S1 to S3 came from a later reading of the plan and the specification. Each
row gives the fix, or says that the case is still open and listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The DCO's lowest code reached 3.41 GHz at ff_cold, above 3.40 GHz, and ss fell short of
       3.60 GHz at its highest code.
     - high
     - Range aimed at 2.3 GHz or less and 5.6 GHz or more at tt, lvt ring devices, the slow end
       judged at both ss_cold and ss_hot.
     - ``dco`` bench at all five corners (rows tune_low, tune_high).
   * - R2
     - One 0.4 fF switched capacitor on all three stages of a 44 fF node gave a 33 MHz step.
     - high
     - The lowest capacitor bits sit on one stage only.
     - ``dco`` bench, fine_step_mhz at all corners.
   * - R3
     - In sleep the first-stage NAND fought drive units that were still enabled, so the ring ran
       or drew 0.1-0.9 mA.
     - high
     - Every drive unit is enabled by its drv bit and en together.
     - ``burst`` bench idle_ua at the trimmed code, ``wake`` bench idle_drv_all_ua with every
       drive unit selected (project row idle_all_drive).
   * - R4
     - With the bias off the starved delay line floated, so after an odd burst, a reset or a
       power-up a window fired before dco_en.
     - high
     - Bypass devices turn the line into a plain inverter chain while en is low.
     - ``wake`` bench: one window, sleep with pulse_tgl high, wake again, extra_windows at every
       corner (project row no_extra_window), and the same with the line's nodes started opposite
       to trig at ss_cold and ff_hot (project row wake_line_start).
   * - R5
     - bpsk changed at the trigger edge, inside the window it steers, and an all-ones seed hid it.
     - high
     - bpsk is registered on the falling edge, and the seed 7'h55 starts 1 0 1 0.
     - ``burst`` bench checks every pulse's polarity against the PRBS (burst_job rows) and bpsk
       against the reference PRBS (project row bpsk_follows_prbs); ``tests/test_prbs.py``;
       ``seq_tb`` bench, cycle by cycle against its reference model (row logic_bench), with the
       planted fault ``prbs_tap_slip``.
   * - R6
     - A window of common-mode steps from a dead DCO gave 0.3-0.6 Vpp and counted as a pulse.
     - high
     - A pulse counts only with ten zero crossings at 200 mVpp, its main frequency in
       3244.8-3744.0 MHz and the polarity that the PRBS gives.
     - Planted fault ``dco_enable_cut`` fails burst_job_tt; ``tests/test_pulses.py``.
   * - R7
     - na and nb sit on one side of VDD/2 when pa_en falls, so a VDD/2 crossing can be missing
       and the release-skew row would fail on a good circuit.
     - high
     - Each node is timed to halfway between its value at pa_en's fall and its own rail, worst
       of four trigger phases; our own target is 6 ps.
     - ``release`` bench (row budget_release, 8 seeds at each of the five corners) and
       ``tests/test_release.py``.
   * - R8
     - The plan's 500 mVpp swing was the fundamental; the waveform gave 391 mVpp at ss.
     - high
     - PA sized for about 200 ohm a path at ss, driver budget 11 pJ for 300 fF.
     - ``pulse`` bench vpp_mv at all corners (row swing).
   * - R9
     - Splitter skew is invisible to one pulse because both PAs share its output, while PA-A
       against PA-B drive mismatch does move the rejection.
     - medium
     - The splitter row stays; PA path mismatch lives in the reserve of the mismatch budget.
     - ``mismatch`` bench (row mismatch_loss); ``splitter`` bench (row budget_splitter);
       ``make model-sweeps``, the model's rejection against capacitor mismatch
       (``doc/model_sweeps.md``).
   * - R10
     - A full DCO sweep, 32 pulse runs for mismatch and faults on long rows came to about
       400 CPU-minutes.
     - high
     - A CPU budget for each bench, the cap code bisected near the band, windows 4 ns apart,
       faults on short rows, full sweeps as make targets.
     - CI wall time recorded in the README.

A later reading of the plan and the specification gave three more cases. They were checked with
the shortest run that shows each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - S1
     - The sequencer's clock keeps running in sleep. About 17 flops at nearly 2 fF of clock pin
       each, plus the clock buffers, draw several microamps at ff_hot against the 5 uA idle
       limit, and the burst bench cannot see it because d_cosim has no supply.
     - high
     - The interface now requires the user to stop clk while busy is low and to restart it
       before start_tx. The sequencer's own current in that state must come from the flow's
       power report and be added to idle_ua.
     - ``burst`` bench: idle_ua adds seq_leak_ua, the sequencer's leakage with no activity from
       OpenSTA on a yosys mapping of the RTL at the corner's Liberty (row idle). ``flow`` bench:
       seq_leak_ua of the routed design at ff_100C_1v95. The routed figure, 0.688 uA, is over
       the budget's 0.4 uA share and listed as ``sequencer_leak_budget`` in ``signoff/pending``.
   * - S2
     - Cancellation relies on the balance of nfets and pfets, and no skewed process corner is
       run, so an sf or fs die could lose the 15 dB while every row passes.
     - high
     - None yet. The present circuit fails at sf, -40 C and 1.71 V, at sf, 85 C and 1.71 V, and
       at fs and 85 C at both supplies. At fs, 85 C and 1.89 V the pair mean of the bpsk-low
       windows sits at 68 to 71 %, as one polarity drifts at the ss corners.
     - ``make crossings`` at sf and fs, 1.71 V and 1.89 V, -40 C and 85 C (``doc/crossings.md``).
       Band rejection fails at four of the eight points, so the case is still open and listed
       as ``crossings`` in ``signoff/pending``.
   * - S3
     - No row checks that the trimmed window is 2 ns, so a corner where the bias cannot reach
       2.00 ns could still pass every row.
     - medium
     - Project rows window_short and window_long hold the shortest and longest of the eight
       trimmed pa_en windows to 2.00 ns within 40 ps at every corner.
     - ``pulse`` bench, window_min_ns and window_max_ns.

Review of the first circuit
---------------------------

The first circuit was read as a design review, with its netlists, its whole sign-off run and the
pulse deck at ss_cold run again with the splitter and PA nodes saved. Findings R11 and R12 came
from the waveforms, R13 to R18 from the netlists and benches.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R11
     - The error budget had no line for the PA duty cycle D. na and nb settle at D*VDD, so each
       window leaves a net common-mode step of (2D-1)*VDD through each 2 pF, and 10 % of duty
       error leaves less than 15 dB.
     - high
     - The duty cycle is held to 50 +/- 3 % at every corner and sits in the reserve of the
       mismatch budget.
     - ``splitter`` bench with the PA core as its load, project row pa_duty at the five corners.
   * - R12
     - At ss_cold the splitter's gating NAND drove a fan-out of about 10, the high time shrank
       stage by stage, and rf_drv peaked at 0.4-1.4 V, so only common-mode steps reached the
       antenna.
     - high
     - Every stage from the DCO to the PA input sized for a fan-out of 1.75 to 2.2 with lvt
       nfets, and no stacked gate in the RF path.
     - Row pa_duty; swing, band_rejection and burst_job at ss_cold and ss_hot;
       ``doc/failures/ss_corners.md``. A fan-out of 3 to 4 proved too much at ss: chains of
       identical inverters ran away within six stages at a fan-out of 3 and held at 2. The
       fourth round (an input buffer, a transmission-gate mux and eight driver stages at a
       fan-out of about 1.75) drives the PA input rail to rail at every corner, and swing is met
       at ss. band_rejection is met at ss_cold and misses at ss_hot, where three of eight
       windows do not come to rest. The PA units' enable devices sit at the PA node, so a unit
       that is off does not couple the running input onto na and nb
       (``doc/failures/pa_feedthrough.md``).
   * - R13
     - The mismatch bench trimmed the DCO and bias in decks of their own, each a different die,
       so the sample windows landed at 1.76-2.26 ns.
     - high
     - The trim search runs in the same ngspice run as the pulses (``benches/trim.ctl``), and
       the matched die of a sample is trimmed and fired in that run too, with the kit's
       mismatch switch at 0.
     - Project rows sample_window_short and sample_window_long over 16 seeds; mismatch_loss.
   * - R14
     - The pulse bench fired windows 3.8-4 ns apart and switched bpsk 18 ps before a window's
       pa_en fell, and two records had 1.0-1.3 ns to come to rest.
     - high
     - Windows 8.013 ns apart, bpsk changed halfway between a restore and the next release.
     - Project row bpsk_still; ``benches/pulse_post.py`` refuses a record with less than 1.7 ns
       after pa_en's fall.
   * - R15
     - The pwgen timed rising and falling trig edges on different devices, and mismatch split
       the two windows of one die by up to 175 ps.
     - high
     - An edge detector turns either trig edge into one start pulse, so every window is timed by
       the same ramp devices in the same direction.
     - Rows window_short and window_long at every corner, sample_window_short and
       sample_window_long over 16 seeds.
   * - R16
     - At 20 ps the transient steps moved the DCO from 3492 to 3449 MHz and the worst rejection
       by 1.1 dB.
     - high
     - Largest step 4 ps inside the windows and in the DCO trim.
     - ``make step-check``: the tt pulse bench at 4 ps and at 2 ps, recorded in the README. On
       commit 04207ff every window came to rest at both steps, and the worst rejection moved
       from 16.52 to 16.45 dB.
   * - R17
     - The swing row took the whole record's peak to peak, edge steps included, so a dead DCO
       could pass it.
     - high
     - The swing is the peak to peak inside pa_en less its first and last RF period, smallest
       window reported.
     - Row swing at every corner; ``tests/test_pulse_bench.py`` (a tone on edge steps).
   * - R18
     - The bias trimmed to code 1 at ff_hot, so a fast die could not reach 2.00 ns.
     - medium
     - The bias's base and step currents moved so that the trimmed code lies between 8 and 55.
     - Project row trim_code_range at every corner; trim codes in the README.
   * - R19
     - The burst counter judged a window's polarity by its place among the windows that passed,
       so one refused window shifted every later bit ("1 of 4" at ss_cold and ss_hot).
     - high
     - Each window is judged against the PRBS bit of its own trigger edge, the last
       sequencer toggle before it.
     - ``tests/test_pulses.py`` (a missing first or middle window and a refused middle window,
       in both orders); the burst bench at ss_cold, recorded in ``signoff/pending``.
   * - R20
     - The model's start-up fit assumed a ring that rests high and first rises 0.75 cycles
       after its start, while the Verilog-A ring rests low and rises 0.03 cycles after it.
     - medium
     - The offset is taken from the model ring's own first rise (``frotx/model_fit.py``).
     - ``tests/test_model_fit.py`` compiles the model, runs it in ngspice and checks that its
       first rise lands at f times the delay.
   * - R21
     - No planted fault moves a figure of the model.
     - medium
     - Not built yet: listed in ``signoff/pending``.
     - None yet.
   * - R22
     - A rectangular window stops na and nb wherever the RF leaves them, so the worst of eight
       trigger phases sat at about 15.5 dB, the ceiling of the rectangular design.
     - high
     - A shaped envelope of four enable groups, about 150 ps apart at each end of the window, is
       built but not landed: it read 20.1 to 25.7 dB where its windows came to rest, and it
       raised the burst's energy over 100 pJ a pulse (``doc/failures/shaped_pulse.md``).
     - Listed in ``signoff/pending`` (shaped_pulse).
   * - R23
     - bpsk turns a duty D at the splitter input into D and 1-D at the PAs, so the mean of
       (na+nb)/2 differed between the two polarities by 10 to 15 points of VDD.
     - high
     - Not fixed in the landed design. Matched splitter paths and a duty-restoring loop were
       tried (``doc/failures/splitter_matched_paths.md``, ``doc/failures/splitter_duty_restorer.md``).
     - Project row pa_cm at five corners and 8 seeds, listed in ``signoff/pending``.
   * - R24
     - The pa_duty row read each PA node alone, although the antenna sees only the pair's mean.
     - medium
     - pa_cm replaces pa_duty.
     - Project row pa_cm.
   * - R25
     - The release figure timed each node from its value at pa_en's fall, so common motion of
       the floating nodes read as skew, and it missed the two restores' rate difference.
     - high
     - The release figure is the difference between the charge centroids of the pre-charge
       current into na and the pre-discharge current out of nb, read from the PA core's own
       supplies from the restore's first edge to the next release. The rates are not matched
       yet.
     - ``tests/test_release.py`` (known currents, start skew and rate difference in both
       orders); row budget_release at five corners and 8 seeds, listed in ``signoff/pending``.
   * - R26
     - At ss_hot the driver's duty gain of 2.4 or more turns mismatch into a runaway drive in one
       polarity, and a burst at ff, 85 C and 1.71 V reads 14.9 dB.
     - high
     - Not fixed. Three splitter attempts are recorded (``doc/failures/duty_gain_ss_hot.md``).
     - ``make mismatch-ss-hot`` and ``make burst-low-supply``, outside CI for its time, listed
       in ``signoff/pending``.
