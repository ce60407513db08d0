Design review
=============

The plan of the channel (Channel architecture) was reviewed by hand calculation before any
circuit was drawn. Findings 8 to 12 come from the review of the first landing, by runs outside
CI at the ends of the leakage and temperature ranges and at the skews of passives against
transistors, and a second reading of the plan and the specification added the start-up case
at the end of the table. Each finding is kept here with its failing case, its severity, the
fix, and the run that covers it. Figures of the CI run of commit 288788d come from the
channel with the extracted holder and the other blocks schematic (csa_loop, shaper_loop and
bias_startup hold no holder), and older figures from the schematic. Findings 14 to 18 come
from the review of the plan's sections on the peak-hold and trigger, the readout, the model's
speed and the CI budget. A run named
as ``BENCH@CORNER`` is ``signoff sim signoff/channel.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 10 24 30

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - 1
     - The rate-shift budget left out the CR-RC² tail and the exponential pull-down of MP.
     - With τ = 236 ns and Gd = 30 the shift is 8.4 to 8.6 mV at ss_cold, against 0.7 mV
       planned, because MP pulls vl down only while out is below V_BL.
     - blocks shift
     - τ cut to 175 ns (153 ns in the shaper as built, because the CSA's rise adds to the
       peaking), Gd raised with a cascoded load (about 150 since finding 12), the shift
       budgeted with the tail formula.
     - train in the CI run of commit 288788d: shift −4.5, −6.9 and −3.1 mV at tt, ss_cold
       and ff_hot with 1 nA, −2.4 to −6.9 mV over all five corners and both leakages, with
       the single pulse's tail at 1.85 µs 0.8 to 2.6 mV. ``make train-500ns`` on the same
       circuits (the shaper's resistors 1.37 times longer, 492 ns peaking at tt): shift
       −10.1, −17.9 and −5.7 mV with tails of 4.6, 12.9 and 1.7 mV. The shift follows
       −(tail + 2.3 to 5.5 mV) in both, so the tail at the next pulse is the lever, as the
       finding says.
   * - 2
     - The peaking budget left out the CSA rise time.
     - τc = C_in·C_L/(gm·Cf) of 27 to 80 ns put the peak at 436 to 478 ns at tt.
     - blocks peaking_corners
     - τ reduced, input gm at or above 2 mS.
     - pulse in the CI run of commit 288788d prints the CSA's 10 to 90 % rise with 6 pF at
       its input: 74 to 90 ns at 1 nA and 37 to 48 ns at 10 nA, where the reset's faster
       decay shortens it. Peaking is 391 ns at tt and 321 to 476 ns over the five corners
       and both leakages.
   * - 3
     - R1 carried about 1 µA of DC into vg, which only Mo could sink.
     - Stage 1 at 0.70 V and vg at 0.30 V put 1.03 µA through R1.
     - blocks leakage, offset, enc
     - PMOS-input CSA, stage 1 resting at the vg level, stage 2 referenced so that v1 equals
       vg when out equals V_BL.
     - oppoint@tt, @ss_cold and @ff_hot at commit fad2432: I(R1) is 10, 5 and 35 nA and
       I(Mo) 120, 95 and 181 nA. ve is 0.31, 0.34 and 0.34 V, vl 0.48, 0.58 and 0.41 V, vf
       0.37, 0.40 and 0.36 V.
   * - 4
     - The loop gain had no ceiling.
     - 39° of margin at G = 500.
     - risks loop_margin
     - G held near 100 to 300 with g_o set by Rs, τ1 = 4 µs, τ2 = 2.9 ms.
     - loop in the CI run of commit fad2432: G is 296, 330 and 204, the crossover 14.9, 11.5
       and 24.7 kHz, and the margin 62.9°, 62.7° and 57.4° at tt, ss_cold and ff_hot. G
       exceeds 300 at ss_cold by 10 %, with 7.7° of margin to spare. At ff_hot Idn is 2.2
       times its typical value, because the NMOS diode stack of its mirror runs partly in
       triode, and that sets the lowest margin.
   * - 5
     - The model's MP was a pure slew limiter.
     - It drops the logarithmic term of finding 1, a gap of 2.4 to 3.2 mV.
     - blocks model_agreement
     - Both followers modelled by their subthreshold laws, stepped in closed form at 5 ns,
       with their slew, slope and τ taken from a block run that steps ve up, then down by
       60 mV (benches/model/buffer_step.sp).
     - model in the CI run of commit 64c2b9d: the 256-pulse shift agrees with the
       transistors' within 0.41 mV at every corner and leakage (0.02 to 0.41 mV).
       tests/test_model.py runs the model's buffer in Verilator and checks that vl relaxes with
       τ1 after a 2 mV step, rises at the slew rate after a 60 mV step and falls far faster
       after a 120 mV step down.
   * - 6
     - The train bench settled for only 0.3 ms.
     - At ss_cold vf is still 2.7 mV high at pulse 1 and the shift reads +1 mV instead of
       −8 mV.
     - risks shift
     - The train starts from the operating point and prints its drift over the 100 µs before
       pulse 1.
     - ``make quiet-train`` (train@ss_cold with no charge) at commit 347fd96: drift over the
       100 µs before pulse 1 −0.005 mV, shift −0.001 mV. The train in the CI run shows
       drifts of at most 0.005 mV at every corner.
   * - 7
     - The CPU budget was under-counted.
     - 150 to 180 CPU minutes for the whole run.
     - risks the CI time
     - Train from the operating point with only out saved, mismatch from the operating
       point, start-up with a 0.5 µs step limit, faults on short benches.
     - train@tt took 113 CPU seconds (110 at ss_cold, 115 at ff_hot) at commit 6192325,
       after its step limit was raised from 5 to 25 ns. The whole CI run of commit 288788d
       took 565 s on eight cores and 69.5 CPU minutes, both configurations and the planted
       faults included, over the plan's 60 (signoff/pending). A second run of the same
       circuits, commit a760a07, gave the same figures in 702 s and 85.5 CPU minutes. The ten trains take about
       19 CPU minutes. With the model bench, the CI run of commit 64c2b9d took 1,911 s and
       181 CPU minutes (user time), the model bench 15 to 18 minutes a corner. A 50 ns step limit would save a quarter of that but read the shift
       0.2 mV less negative at ss_cold and tt, so it was not taken. CI runs on eight cores,
       so no two-core timing is kept.
   * - 8
     - The CSA output had no headroom budget at the top.
     - At ff, 70 C and 10 nA the output rested 151 mV under VDD and a 10 fC pulse took its
       load into triode. Gain was 12.2 mV/fC at ff_hot_rc_slow with 10 nA.
     - blocks gain and shift
     - Cf 200 fF with Cpz = N Cf = 2 pF (half the step), the input device in moderate
       inversion (Vsg 0.376 V at ff and 70 C) and a weak-inversion load (Vsd,sat 132 mV).
     - pulse in the CI run of commit 288788d prints headroom_mv, the supply less the top of
       csa_out less the load's vdss at rest: 58.0 mV at least, at ff_hot_rc_slow with 10 nA,
       62.7 mV at ff_hot with 10 nA, 139 to 260 mV elsewhere. Gain is 18.4 to 23.2 mV/fC.
   * - 9
     - The pole-zero match took the CSA's open-loop gain as fixed.
     - Eleven Cpz units matched only at A of about 780, and at A of about 100 (ff, 70 C,
       10 nA) 38 % of N Q reached vg late.
     - blocks gain and shift
     - Cpz exactly N Cf, A raised with a longer fold sink, a 12.5 µA output branch and a
       longer cascode.
     - csa_loop in the same run prints A at 1 and 10 nA: 1240 to 1878 over the corners.
       It is 1240 at ff_hot_rc_slow with 10 nA and 1166 at the ff, 70 C, 1.08 V crossing,
       under the plan's 1300, which stays in signoff/pending. The gain and shift rows are
       met there.
   * - 10
     - The rate-shift budget took the tail as the ideal CR-RC².
     - The shift was −(p(1.85 µs) + 1.0 to 3.4 mV) over six runs, and slow passives alone
       leave 2.6 mV of ideal tail.
     - risks shift
     - The slow residue (tail less the ideal tail of the built time constants) budgeted at
       0.5 mV; the model must explain the rest.
     - pulse in the same run prints tail_mv and residue_mv at every corner and leakage:
       the residue is over 0.5 mV at tt (0.59 mV, 1 nA), ff_hot (0.74 and 0.67 mV) and
       ss_cold_rc_fast (0.86 mV, 1 nA), which stays in signoff/pending, and at most
       0.49 mV elsewhere. The shift is −2.4 to
       −6.9 mV, worst at ss_cold with 1 nA, where the tail is 1.9 mV. The model bench of the
       CI run of commit 64c2b9d reproduces the rest: the shift plus the tail is −1.8 to
       −5.1 mV on the transistors and −1.8 to −5.0 mV in the model, whose tail is within
       0.24 mV of the transistors'. It is the holder's own term (MP cannot pull vl down
       while out stays above V_BL, and vf falls back only at Idn/C2). Without its slow charge
       paths the model's shift is 0.7 to 1.8 mV smaller, 1.0 to 1.4 times the late share's
       tail (doc/datasheet.rst, Model).
   * - 11
     - Passives against transistors were not budgeted.
     - Fast devices with slow passives at 70 C and 1.08 V gave gain 12.2 mV/fC, peaking
       594 ns, shift −18.5 mV and a loop margin of 51.2°.
     - blocks gain, peaking_corners, shift, loop_margin
     - Two locked skew corners, peaking centred on the RC spread (the shaper's resistors
       6.5 % shorter), the CSA of finding 8, the loop of finding 12.
     - Every row at the two skew corners in the same run. At ff_hot_rc_slow gain is 18.4
       mV/fC (budget 16.5), peaking 471 ns (budget 480), shift −6.8 mV and the loop
       margin 60.9°. At ss_cold_rc_fast peaking is 322 ns (budget 320) and gain 23.2 mV/fC.
   * - 12
     - The loop model missed about 15° at ff_hot.
     - τ2 = 3.3 ms and G = 204 predicted 73° against 57.4° measured.
     - risks loop_margin
     - The lag was found before the margin was trimmed: at 70 C the Idn mirror's diode stack
       works in triode and Idn is 233 pA at ff_hot against 90 pA at tt, so τ2 is about
       1.1 ms. Leakage is 8 pA on vf (3.4 % of Idn) and 9 pA on vl (0.4 % of Idp). Gd was
       brought to about 150 with shorter cascodes, which holds G between 124 and 174.
     - oppoint@ff_hot with --schematic at commit 336e7a8, with MP's drain junction added to
       vl's leakage, prints idp_na 2.25, idn_pa 233, idn_ref_pa 125, imn_pa 242, vl_leak_pa
       9.2 and vf_leak_pa 8.0. loop in the same CI run: margin 60.9 to 80.7° with G 124
       to 174 at every corner and leakage, least at ff_hot_rc_slow with 10 nA.
   * - 13
     - The start-up row could pass while the output is stuck at the lower rail.
     - If power-up leaves vf at 0.60 V, out sits at vss for about 16 ms and settles after
       about 33 ms. Measured against out at 3 ms, a flat rail reads as settled.
     - blocks settling
     - settle_ms is measured against the operating point of out at the same corner, supply
       and leakage, and the bench fails when out ends more than 2 mV from it.
     - startup in the CI run of commit 288788d: 0.11 to 0.31 ms over the five corners, both
       supply ends and both leakages. The planted fault c2_to_supply, both halves of C2
       returned to vdd, leaves out 226 to 272 mV below its operating point at 3 ms in 15 of
       the 20 runs of its fault check, and 3 to 13.5 mV above it in 4 more. The bench reads
       those as a settling time of 3 ms and fails, and the CI run's fault check passes. A stuck rail is a test case of
       tests/test_startup.py.
   * - 14
     - Idle peak-holds could hold stale levels, and a pulse's own tail could start a second
       event in the readout.
     - A peak-hold left free while idle holds the noise's maximum, so a stale peak flag can
       fix the readout's list about 200 ns after the charge, before the peak (5 % low at
       ff_hot_rc_slow). A 25 fC pulse with slow passives is still 55 to 70 mV above the
       baseline when the final reset ends, so its trigger starts a ghost event of about 3 fC.
     - blocks the readout's slice and logic rows
     - Idle peak-holds are held in reset, so peak is low there, and the first trigger releases
       them. The logic counts a peak flag only as a rising edge after its channel's trigger,
       and keeps a channel that is still triggered at the end disarmed.
     - The peak-hold's side is in this change: the peak_hold bench prints
       peak_high_in_reset, the cycles in which peak stands high just before a release (row
       hold_flag_reset), 0 at every corner with 1 nA in signoff sim runs outside CI. The
       logic's side is covered by the readout's logic bench and slice, which are not built
       yet (signoff/pending, readout-logic and readout-slice).
   * - 15
     - The held-amplitude rows counted the channel's baseline offset.
     - hold_out − vbl against the peak less out's baseline includes the baseline's own
       offset. With 0.5 mV of holder offset and the peak-hold at its budget the tt row reads
       1.15 % against 1 %, and a peak-hold 3 mV low on a baseline 2 mV high passes.
     - risks hold_accuracy
     - The rows judge the peak-hold's own error, hold_out after the peak less the peak of out
       in the same run, over the height. The baseline keeps its own rows.
     - measure/peak_hold.py takes the error that way, and tests/test_peak_hold.py checks it
       on a synthetic run with known errors of both signs.
   * - 16
     - A classic peak detector cannot meet the error at the peak.
     - Near the peak the charging current and its device's gm fall to zero, so the loop's
       second pole drops to about 100 kHz and Ch overshoots by 4 to 10 mV at 10 fC (2 to 5 %),
       relatively more at small charges. A margin bench biased at 4 µA still prints 60°.
     - blocks hold_accuracy
     - The tracker is a linear follower onto Ch with a standing sink, so its output devices
       never turn off, and a sensor on the balance of its output currents opens a T-switch
       once the peak has passed. The error at the peak is then the sensor's delay times the
       slope, which is second order near the peak. hold_loop takes the margin at 0.30, 0.55
       and 0.88 V and at 10 nA, 300 nA and 2.5 µA of tracking current.
     - peak_hold at 2, 10 and 25 fC and hold_loop, signoff sim runs outside CI of the
       committed peak-hold, schematic: at 10 fC −0.22 to −0.54 % at eight of the ten corners
       and leakages (the other two have no operating point, see signoff/pending), margin 64.5
       to 69.9° at tt, ff_hot and ff_hot_rc_slow.
   * - 17
     - Droop and reset time could not both be met with plain switches.
     - A reset to within 1 mV in 300 ns needs about 47 kΩ, and such an NMOS leaks 0.5 to
       0.9 nA at ff and 70 C with its gate at its source, 50 to 90 mV over 100 µs.
     - blocks the droop and reset rows
     - Droop is budgeted over a held level's real life (0.5 mV over 10 µs, 50 pA on 1 pF).
       Every switch on Ch is a T-switch whose middle node is driven to hold_out while open,
       and the reset runs through the tracker rather than a switch.
     - peak_hold at every corner with 1 nA, schematic, outside CI: droop −0.06 to −0.31 mV
       over 10 µs (ch_leakage_pa −6 to −31 pA), reset 201 to 292 ns. The leakage of each
       device on Ch at ff_hot_rc_slow, from a block deck with Ch held at 0.53 V on the
       peak-hold before its buffer's last change, is 0.4 pA
       (XMch_n), 2.1 pA (XMch_p), 6.9 and 7.7 pA (the tracker's feedback gates) and 9.3 and
       9.9 pA (the buffer's input gates), mostly gate tunnelling of opposite signs.
   * - 18
     - CI would grow past 30 minutes with the model in Icarus.
     - The model bench took 75 to 90 CPU minutes in Icarus, and a 32-channel logic bench in
       Icarus would take about 31 minutes in one job.
     - risks the 30-minute CI aim
     - Every model run in CI is in Verilator, with Icarus kept for the readout's reset test.
       The peak-hold's own figures come from one deck a corner.
     - The model bench at tt prints speedup 3610 (1 nA) and 4632 (10 nA), with the same
       256-pulse train as Icarus to the last digit (3.82 s in Icarus against 0.10 s, a run
       outside CI on the tt parameters of a model bench run of commit 4aa1980). The whole CI
       run of this change is timed in signoff/pending (ci-cpu-time) and the README.
   * - 19
     - The settling row names no supply ramp.
     - A 1 ms ramp misses it at every corner.
     - documents
     - The datasheet and README name the 10 µs ramp.
     - Copy of startup with a 1 ms ramp, commit d2d4ebc, extracted holder.
