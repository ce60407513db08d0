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

RESULTS_TABLE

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
signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| benches/ | plain ngspice testbenches, one for each bench of signoff/channel.toml |
| measure/ | the measurements that the benches run after ngspice (Python) |
| tests/ | pytest tests of the measurements, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, its locked limits, and the pending list |
| doc/ | the design review and the notes on design failures |
