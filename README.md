# Charge readout channel with baseline holder

This is a one-channel analog front end for CdZnTe gamma imaging in IHP SG13G2 at 1.2 V
(1.08 to 1.32 V, 0 to 70 C). A folded-cascode charge amplifier with a MOS reset and
pole-zero cancellation drives a CR-RC² shaper with 400 ns peaking. A baseline holder closes a
slow loop from the shaper output back into the shaper's virtual ground and keeps the output
baseline at V_BL while the channel takes 10 fC pulses at 500 kHz. Its buffer is slew-rate
limited: a PMOS follower charges C1 at most at Idp/C1, and a subthreshold NMOS follower
discharges C2 at most at Idn/C2, so fast pulses barely move the baseline while slow drifts
(leakage, rate) are followed.

```
            Cf, Mf (reset)
          +----||----+
 det  in  |  +-----+ |  csa_out   Cpz || Mpz        vg   +--------+   v1  +--------+  out
 6 pF ----+--| csa |-+---------------||-------------+----| stage 1|-------| stage 2|----+--->
 1-10 nA     +-----+                 (N = 10)       |    | R1||Cs1|       | RC^2   |    |
                                                    |    +--------+       +--------+    |
                                                 fb |  shaper                           |
                                                    |   +------------+   +-----------+  |
                                                    +---| blh_buffer |<--| blh_amp   |<-+
                                                   Mo   | MP/C1 MN/C2|ve | diff pair |<--- vbl
                                                        +------------+   +-----------+
 bias: constant-gm reference and start-up, currents to every block, vgref
```

Each channel of the readout (`channel_ph`) adds a peak-hold and a trigger comparator on out,
with their own currents from the bias block. The peak-hold follows out while it is held in
reset, holds the peak of a pulse on Ch once the readout logic releases it, and drives the held
level onto the analog bus. The trigger compares out with a threshold vth a few times the
noise above V_BL.

```
            +---------+  out   +-----------+  hold_out (analog bus, 2 pF)
 in  -------| channel |---+----| peak_hold |----------->
 vbl -------|         |   |    |  Ch 1 pF  |-----> peak (the peak has passed)
            +---------+   |    +-----------+<----- ph_reset (from the logic)
                          |    +-----------+
                          +----| trigger   |-----> trig
 vth -------------------------|           |
                               +-----------+
```

## Results

The figures below come from the CI run of commit 64c2b9d (`bash .ci/run` on a fresh clone,
with `signoff run` ending SIGNOFF PASS on both signoff/channel.toml and signoff/blh.toml).
The transistor figures are the same to the last digit as those of the earlier CI runs of
commits 288788d and 04c7d2d, since no circuit changed. Each row gives the worst figure over
the five locked corners (tt, ss_cold, ff_hot, ff_hot_rc_slow and ss_cold_rc_fast) and, where
the row runs at both, 1 and 10 nA of leakage, and the range of all its figures. Every bench
that holds the holder (pulse, train, leakage, mismatch, loop, startup, noise and power) runs
its netlist extracted from the layout, with the other blocks schematic. csa_loop,
shaper_loop and bias_startup hold no holder and are schematic. The offset row of the holder
alone and its area come from the extracted holder. The last three rows come from the model
bench, which runs the real-number model and the transistor train side by side at each corner
and leakage.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| Charge gain at the peak (mV/fC) | 15 to 25 | 23.2 | ss_cold_rc_fast, 10 nA | 18.4 to 23.2 |
| Peaking time at tt (ns) | 360 to 440 | 391 | tt | |
| Peaking time (ns) | 300 to 500 | 321 | ff_hot, 1 nA | 321 to 476 |
| Baseline shift after 256 pulses of 10 fC at 500 kHz (mV) | ±8 | −6.9 | ss_cold, 1 nA | −6.9 to −2.4 |
| Baseline change, leakage 1 to 10 nA (mV) | ±3 | 0.80 | ss_cold | 0.59 to 0.80 |
| Baseline about V_BL, mean ± 3σ of 30 samples (mV) | ±30 | 3.9 | ss_cold | −3.7 to 3.9 |
| Least distance of out, ve, vl, vf from a rail, 30 samples (mV) | at least 50 | 298 | ss_cold | 298 to 303 |
| Phase margin of the baseline loop (deg) | at least 55 | 60.9 | ff_hot_rc_slow, 10 nA | 60.9 to 80.7 |
| Baseline settling after a 10 µs supply ramp, 1.08 and 1.32 V (ms) | at most 1 | 0.31 | ss_cold, 1 nA, 1.08 V | 0.11 to 0.31 |
| Phase margin of the CSA with 6 pF, 1 and 10 nA (deg) | at least 60 | 115.8 | ff_hot, 10 nA | 115.8 to 121.8 |
| Least phase margin of the shaper stages (deg) | at least 60 | 62.4 | ff_hot_rc_slow | 62.4 to 101.7 |
| Bias start-up after the supply ramp, 1.08 and 1.32 V (µs) | at most 50 | 39.2 | ss_cold, 1.08 V | 14.4 to 39.2 |
| ENC at 6 pF and 1 nA, from .noise (e rms) | at most 400 | 354 | tt | |
| Power, bias included (µW) | at most 400 | 378 | tt | |
| Holder alone, level about V_BL, mean ± 3σ of 30 samples (mV) | ±30 | 4.5 | ss_cold | −3.5 to 4.5 |
| Model against transistors, shift after 256 pulses (mV) | at most 2 | 0.41 | ff_hot_rc_slow, 1 nA | 0.02 to 0.41 |
| Asymptotic shift, 5,000 pulses, model, stretch (mV) | ±4 | −7.2 | ff_hot_rc_slow, 1 nA | −7.2 to −2.4 |
| Baseline movement, rate step 20 to 500 kHz, model, stretch (mV) | ±4 | −7.5 | ss_cold, 1 nA | −7.5 to −2.5 |

The holder's drawn area is 11,996 µm² (118.4 by 101.3 µm), and its extraction adds 1,178 fF
of wiring. The ENC is an estimate from .noise, because ngspice's devices are silent in a
transient.

The plan's budgets that protect these rows are printed by the same benches:

| Budget | Plan | Worst | Where |
|---|---|---|---|
| CSA headroom at the top of a 10 fC pulse (mV) | at least 50 | 58.0 | ff_hot_rc_slow, 10 nA |
| CSA open-loop gain A, Cf = 200 fF | at least 1300 | 1240 | ff_hot_rc_slow, 10 nA |
| Slow residue of the pulse tail at 1.85 µs (mV) | at most 0.5 | 0.86 | ss_cold_rc_fast, 1 nA |
| Loop gain G | 100 to 300 | 124 and 174 | ss_cold, 1 nA, and tt, 10 nA |
| Peaking at ff_hot_rc_slow and ss_cold_rc_fast (ns) | at most 480, at least 320 | 471 and 322 | 10 and 1 nA |
| Gain at ff_hot_rc_slow (mV/fC) | at least 16.5 | 18.4 | 1 nA |

A and the residue miss their budgets and stand in signoff/pending, which lists every open
item. The two stretch rows gate nothing, are met at ff_hot, ss_cold_rc_fast and tt with
10 nA, and stand there too. doc/datasheet.rst gives every figure at every corner and leakage,
the model's parameters and the error budget of the baseline. Every row that applies also
holds at the crossings of the ranges outside CI (doc/crossings.rst). There the model bench
(`make crossings-model`, crossing runs of commit 2853923) gives a transistor shift of −2.3 to
−7.0 mV and a model within 0.26 mV of it. The train with the shaper slowed to about 500 ns peaking
(`make train-500ns`) shifts by −10.1 mV at tt and −17.9 mV at ss_cold, which shows how the
pulse tail sets the shift (doc/design_review.rst, finding 1).

### Peak-hold and trigger

These rows come from the CI run of commit 7e6ef9f, which ran the peak-hold's and trigger's
benches on the schematic (with the holder extracted inside channel_ph). That run ended
SIGNOFF FAIL on signoff/channel.toml only because four peak-hold rows had no pending row for
ss_cold_rc_fast with 1 nA, where channel_ph found no operating point. Those rows are listed
now, and the CI run of commit 4140e27 gave the same figures and ended SIGNOFF OPEN, with
every miss below in signoff/pending. The channel's own rows above were run
again in the same CI run with the same figures, except power (386.7 µW at tt, with the
peak-hold's and trigger's unused sinks tied to vdd).

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| Held error at 10 fC, tt (%) | ±1 | −0.40 | tt, 1 nA | |
| Held error at 10 fC (%) | ±2 | −0.55 | ss_cold, 1 nA | −0.55 to −0.31, no value at 3 of 10 runs |
| Held error at 2 fC (mV) | ±1.5 | −0.35 | ff_hot, 10 nA | −0.35 to +0.17, no value at 3 of 10 runs |
| Held error at 25 fC (%) | ±2 | −1.83 | ss_cold, 1 nA | −1.83 to −0.54, no value at 3 of 10 runs |
| Droop over 10 µs (mV) | ±0.5 | −0.31 | ff_hot | −0.31 to −0.06, no value at ss_cold_rc_fast |
| Reset to within 1 mV (ns) | at most 300 | 292 | ss_cold | 201 to 292 |
| Step on leaving or entering reset (mV) | ±1 | −1.60 (unmet) | ff_hot | −1.60 to +0.66 |
| peak after the peak of out (ns) | at least 0 | 122 | ff_hot | 122 to 168 |
| Tracking loop's least phase margin (deg) | at least 60 | 64.5 | ff_hot | 64.5 to 77.5 |
| Held error at 10 fC, mean ± 3σ of 30 samples (%) | ±2 | −11.1 (unmet) | ss_cold | −11.1 to +7.4 |
| Peak-hold and trigger power (µW) | at most 80 | 64.3 | tt | |
| Trigger threshold error, slow ramp (mV) | ±5 | −0.84 | ff_hot | −0.84 to +0.24 |
| Trigger delay at 10 mV overdrive (ns) | at most 50 | 32.9 | ss_cold | 25.5 to 32.9 |
| Trigger threshold, mean ± 3σ of 30 samples (mV) | ±10 | 2.68 | ss_cold | −2.09 to +2.68 |
| Trigger power (µW) | at most 20 | 12.4 | tt | |
| Model's held amplitude against the transistors (%) | ±0.5 | −1.58 (unmet) | ff_hot, 10 nA | −1.58 to +0.17, no value at 3 of 10 runs |
| Model speedup over the transistor train (times) | at least 300 | 3192 | tt, 1 nA | 3192 to 6732 |

The peak-hold's error at the peak is small, because the tracker is a linear follower whose
output devices never turn off, and the sensor opens the switch 15 to 35 ns after Ch's peak.
What is open is its random offset (the tracker's and the buffer's add, σ about 4.8 mV), the
step at reset at ff_hot, and channel_ph's operating point at the slow corners (doc/design_failures.rst).

## Blocks

| Block | File | Ports |
|---|---|---|
| channel | circuits/channel.spice | in out vbl vdd vss |
| csa | circuits/csa.spice | in out pz vdd vss ibias |
| shaper | circuits/shaper.spice | vg out vbl vgref vdd vss ibias v1 feedback1 feedback2 |
| bias | circuits/bias.spice | vdd vss ib_csa ib_shp ib_amp ib_buf vgref ib_ph ib_trg |
| blh | circuits/blh.spice (blh_amp.spice, blh_buffer.spice), drawn by layout/blh.py | out vbl fb vdd vss ibamp ibbuf |
| channel_ph | circuits/channel_ph.spice | in out hold_out peak trig ph_reset vth vbl vdd vss |
| peak_hold | circuits/peak_hold.spice | in hold_out peak ph_reset vdd vss ibias |
| trigger | circuits/trigger.spice | in vth trig vdd vss ibias |

The shaper's stage loops close in the channel (feedback1 to v1, feedback2 to out), so that a
testbench can open them. `channel_core` has the holder's input as its own port for the same
reason. In the channel alone the bias block's peak-hold and trigger sinks (5 and 2 µA) are
tied to vdd and draw their current, because parked at vss they left the slow corner's train
without a transient operating point. channel_ph places the channel's blocks itself, so that it
can reach those two sinks.

The real-number model (model/, SystemVerilog built by Verilator 5, 5 ns step) has one module a block:
model/csa.sv (charge paths into vg, with the late share), model/shaper.sv (transresistance and
two second-order sections), model/error_amp.sv (output current over out and ve into the output
capacitance), model/buffer.sv (MP and MN by their subthreshold laws, Mo by its measured curve)
and the testbench model/channel_tb.sv. The model bench (measure/model.py, the `model` command
bench of signoff/channel.toml) takes every parameter from ngspice runs of the blocks in
benches/model/ at the corner and leakage, with the holder extracted, and prints them with the
figures. doc/datasheet.rst describes the model and its results.

## Use

Two commands do the set-up on a fresh machine, once the tools below are on the PATH:

| Command | What it does |
|---|---|
| `make sim` | the pulse bench at the typical corner, printing gain and peaking time |
| `make test` | the measurement tests (pytest), the holder's layout, then `signoff run` whole on each configuration in signoff/, then the open items in signoff/pending |

The project needs these tools: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with NumPy and pytest, KLayout with a Python that has its module (`$PYTHON_EXE`),
Magic and Netgen (which signoff runs for LVS and extraction), Verilator 5 with a C++ compiler
(run here with Verilator 5.046 and g++ 12) for the real-number model, Icarus Verilog
(`iverilog -g2012`, for the readout logic's reset test, which needs four-state values) and
`signoff`, the sign-off command of this machine. Only a
last line reading SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is listed in
signoff/pending, which CI prints. `make setup` installs NumPy and pytest with pip where they
are missing, and `make sim` and `make test` call it first. `.ci/run` installs what it uses
and calls `make test`.

Other targets, run outside CI:

| Command | What it does |
|---|---|
| `make layout` | build/layout/blh.gds from layout/blh.py and the holder's netlists |
| `make layout-picture` | doc/blh_layout.png from that GDS |
| `make crossings` | each block's shortest benches at the five crossings, and doc/crossings_table.rst |
| `make crossings-model` | the model bench at the five crossings, and doc/crossings_model_table.rst |
| `make crossings-ph` | the peak-hold's, trigger's and their blocks' benches at the five crossings, and doc/crossings_ph_table.rst |
| `make records` | the model's Cs-137 spectrum at 500 and 5 kHz and the baseline against the rate, into doc/records.rst's table and plots |
| `make train-500ns` | pulse and train at tt, ss_cold and ff_hot with the shaper's resistors 1.37 times longer |
| `make quiet-train` | the train at ss_cold with no charge, the holder's own drift |
| `make datasheet` | pulse, train and noise runs into build/datasheet and the datasheet's plots (needs matplotlib, which it installs with pip; `MODEL_RUN=folder` adds the model's two plots from a model bench run) |
| `make datasheet-table TABLE_RUN="..."` | doc/datasheet_table.rst and doc/model_table.rst from a finished sign-off run in build/signoff |

The oppoint bench has no row. It prints the holder's device currents (Idp, Idn, leakage on
vl and vf) and needs `--schematic`, because signoff renumbers the devices of the extracted
holder. The whole CI run of commit 64c2b9d took 1,911 s on eight cores and 181 CPU minutes
(user time). The whole CI run of commit 7e6ef9f, with the model in Verilator and the peak-hold's and
trigger's benches, took 1,203 s on eight cores and 94 CPU minutes (user time), while other
runs shared the machine for its first minutes. The readout, its flow and its slice are not
in it yet. The model bench took 15 to 18 minutes of wall time at each corner. A
later CI run of commit 9dc3500, after the layout script took a temp folder of its own, ended
SIGNOFF PASS on both configurations with the same values in 2,253 s and 171 CPU minutes,
while the five crossing runs of the model shared the cores for most of it.
Before the model, the CI run of commit 288788d took 565 s and 69.5 CPU minutes.

## Layout

The holder (blh) is drawn by one KLayout script from the kit's PCells, reading every size and
finger count from circuits/blh_amp.spice and circuits/blh_buffer.spice. The input pair is a
2×2 common centroid (M1a M2a over M2b M1b) in a ring of dummies on its own well, the mirrors
that set Idp, Idn and Ib are interdigitated, and C1 and the two halves of C2 are cap_cmim,
with the device rows over C2. The script draws straight Metal2 tracks and Metal4 trunks
itself and labels every port on metal. ve and vl keep to the highest tracks of their channels
with an empty track beside them, because ve swings by about 0.6 V on each pulse and couples
into vl. signoff/blh.toml checks DRC and LVS, prints the area, and runs the offset bench on
the extracted holder. A planted slip in the floorplan (tests/faults/pair_finger_twice.patch)
must fail LVS.

![Holder layout](doc/blh_layout.png)

## Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project,
rebuilds there, and must see fail its row at every corner.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| c2_to_supply | channel | both halves of C2 returned to vdd instead of vss | settling: 19 of 20 runs over 1 ms |
| idn_ladder_one_device | channel | the 90 pA ladder written as one PMOS where six belong in series, so Idn is about six times larger | loop_margin: 28.1 to 42.4° in all 10 runs |
| pair_finger_twice | blh | the lower row of the pair's common centroid names M2b twice and M1b never, so one finger is on out and three on vbl | LVS |

The catches are those of the fault check in the CI run of commit 64c2b9d.

The second circuit fault moves a figure of the model: at tt with 1 nA the model bench's buffer
decks read Idn/C2 as 55.1 mV/ms against 9.11 mV/ms and τ2 as 0.62 ms against 3.39 ms (a run
of those decks outside CI, extracted holder).


## Repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| benches/ | plain ngspice testbenches, one for each bench of signoff/channel.toml |
| measure/ | the measurements that the benches run after ngspice (Python) |
| tests/ | pytest tests of the measurements and the model, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the channel and the holder, their locked limits, and the pending list |
| layout/ | the holder's layout script |
| model/ | the real-number SystemVerilog model of the channel (Verilator) |
| doc/ | the datasheet (datasheet.rst, with its generated tables and plots), the design review (design_review.rst), the notes on design failures (design_failures.rst), the crossing runs (crossings.rst) and the layout picture |
