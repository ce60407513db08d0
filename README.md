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

## Results

Every figure below comes from the schematic, in the CI run of commit fad2432
(`signoff run signoff/channel.toml` on a fresh clone, last line SIGNOFF OPEN). The holder is
not drawn yet, so no figure comes from an extracted layout, and the model does not exist yet.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Charge gain at the peak (mV/fC) | 15 to 25 | 20.6 | 19.0 | 18.5 |
| Peaking time (ns) | 360 to 440 at tt, 300 to 500 | 395 | 478 | 346 |
| Baseline shift after 256 pulses of 10 fC at 500 kHz (mV) | ±8 | −4.0 | −6.6 | −6.1 |
| Baseline change, leakage 1 to 10 nA (mV) | ±3 | 0.41 | 0.39 | 0.61 |
| Baseline about V_BL, mean ± 3σ of 30 samples (mV) | ±30 | | −2.5 to 2.8 | |
| Least distance of out, ve, vl, vf from a rail, 30 samples (mV) | at least 50 | | 298.6 | |
| Phase margin of the baseline loop (deg) | at least 55 | 62.9 | 62.7 | 57.4 |
| Loop gain G, and its crossover (kHz) | | 296, 14.9 | 330, 11.5 | 204, 24.7 |
| Baseline settling after power-up, 1.08 and 1.32 V (ms) | at most 1 | 0.14, 0.26 | 0.49, 0.50 | 0.09, 0.09 |
| Phase margin of the CSA with 6 pF (deg) | at least 60 | 110.5 | 111.7 | 111.1 |
| Least phase margin of the shaper stages (deg) | at least 60 | 67.6 | 72.0 | 64.2 |
| Bias start-up after the supply ramp, 1.08 and 1.32 V (µs) | at most 50 | 27.7, 26.2 | 39.2, 37.5 | 15.0, 14.4 |
| ENC at 6 pF and 1 nA, from .noise (e rms) | at most 400 | 291 | | |
| Power, bias included (µW) | at most 400 | 360 | | |
| Model against transistors, shift (mV) | at most 2 | not built | not built | not built |

The ENC is an estimate from .noise, because ngspice's devices are silent in a transient. Open items,
the model among them, are listed in signoff/pending.

## Blocks

| Block | File | Ports |
|---|---|---|
| channel | circuits/channel.spice | in out vbl vdd vss |
| csa | circuits/csa.spice | in out pz vdd vss ibias |
| shaper | circuits/shaper.spice | vg out vbl vgref vdd vss ibias v1 feedback1 feedback2 |
| bias | circuits/bias.spice | vdd vss ib_csa ib_shp ib_amp ib_buf vgref |
| blh | circuits/blh.spice (blh_amp.spice, blh_buffer.spice) | out vbl fb vdd vss ibamp ibbuf |

The shaper's stage loops close in the channel (feedback1 to v1, feedback2 to out), so that a
testbench can open them. `channel_core` has the holder's input as its own port for the same
reason.

## Use

Two commands do the set-up on a fresh machine, once the tools below are on the PATH:

| Command | What it does |
|---|---|
| `make sim` | the pulse bench at the typical corner, printing gain and peaking time |
| `make test` | the measurement tests (pytest), then `signoff run` whole on each configuration in signoff/, then the open items in signoff/pending |

The project needs these tools: ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`,
Python 3 with NumPy and pytest, and `signoff`, the sign-off command of this machine. Only a
last line reading SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is listed in
signoff/pending, which CI prints. `make setup` installs NumPy and pytest with pip where they
are missing, and `make sim` and `make test` call it first. `.ci/run` installs what it uses
and calls `make test`.

`make quiet-train` runs the train at ss_cold with no charge, the holder's own drift. The
whole CI run of commit fad2432 took 131 s on eight cores and 15 CPU minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| benches/ | plain ngspice testbenches, one for each bench of signoff/channel.toml |
| measure/ | the measurements that the benches run after ngspice (Python) |
| tests/ | pytest tests of the measurements, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, its locked limits, and the pending list |
| doc/ | the design review (design_review.rst) and the notes on design failures (design_failures.rst) |
