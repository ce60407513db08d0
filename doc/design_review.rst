Design review
=============

The plan of the channel (Channel architecture) was reviewed by hand calculation before any
circuit was drawn, and a second reading of the plan and the specification added the
start-up case at the end of the table. Each finding is kept here with its failing case, its severity, the fix, and the
run that covers it. Figures come from the schematic unless a row says otherwise. A run named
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
     - τ cut to 175 ns (163 ns in the shaper as built), Gd raised to about 300 with a
       cascoded load, the shift budgeted with the tail formula.
     - train in the CI run of commit fad2432: shift −4.0, −6.6 and −6.1 mV at tt, ss_cold
       and ff_hot. Before the last pulses the baseline stands 2.5, 3.3 and 2.1 mV below its
       quiet level. The run with the shaper slowed to 500 ns is pending.
   * - 2
     - The peaking budget left out the CSA rise time.
     - τc = C_in·C_L/(gm·Cf) of 27 to 80 ns put the peak at 436 to 478 ns at tt.
     - blocks peaking_corners
     - τ reduced, input gm at or above 2 mS.
     - pulse in the same run prints the CSA's 10 to 90 % rise with 6 pF at its input: 57, 59
       and 43 ns. Peaking is 395, 478 and 346 ns.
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
     - Both followers modelled by their subthreshold laws.
     - Not built yet: the model is pending.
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
       after its step limit was raised from 5 to 25 ns. The whole CI run of commit fad2432
       took 131 s on eight cores and 15 CPU minutes, the planted fault included. The
       timing on two cores is pending.
   * - 8
     - The start-up row could pass while the output is stuck at the lower rail.
     - If power-up leaves vf at 0.60 V, out sits at vss for about 16 ms and settles after
       about 33 ms. Measured against out at 3 ms, a flat rail reads as settled.
     - blocks settling
     - settle_ms is measured against the operating point of out at the same corner, supply
       and leakage, and the bench fails when out ends more than 2 mV from it.
     - startup in the CI run of commit fad2432: 0.09 to 0.50 ms over the corners and both
       supply ends. The planted fault c2_to_supply, C2 returned to vdd, leaves out 262 mV
       below its operating point at 3 ms. The bench reads that as a settling time of 3 ms
       and fails, and the CI run's fault check passes. A stuck rail is a test case of
       tests/test_startup.py.
