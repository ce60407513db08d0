Design failures
===============

Each failure met while the first cut was built, with its cause and the fix that was kept.
Figures are from schematic runs at the corner named.

Baseline holder
---------------

Idn ten times too large at ff_hot
   A 26-finger NMOS diode mirrored down to 90 pA gave 860 pA at ff_hot. At 70 C a
   0.5/10 µm NMOS carries 774 pA at zero gate voltage, so the diode sat in triode and the
   ratio collapsed. The ladder now goes down to 90 pA in PMOS, whose floor is far lower, and
   turns around in a one-to-one pair of equal NMOS stacks, 60 µm long. Idn is 94 pA at tt,
   84 pA at ss_cold and 209 pA at ff_hot (the stack diode still runs partly in triode there).

Error amplifier at its lower limit
   With Mo at 2/2 µm the level chain vf + Vgs(MN) − Vsg(MP) put ve at 0.10 V, where the
   amplifier had no gain left, and out sat 13 mV below V_BL at tt. Mo was made long and
   narrow so that vf rests near 0.36 V, MN became a stack of three, and MP was widened for a
   smaller Vsg. ve now rests near 0.30 V.

Error amplifier gain of 29
   The mirror load's output conductance was 0.2 µS at 0.5 µA even at L = 10 µm, because the
   lv NMOS keeps the drain sensitivity of its pocket implant. The load is now cascoded, with
   the cascode gate from a narrow long diode, and Gd is 317 at tt. The loop gain G is 278 at
   tt, 308 at ss_cold and 193 at ff_hot.

Channel
-------

Train run of 7.6 CPU minutes
   ngspice took the 5 ns output step as the largest time step, so the quiet part of every
   period was walked in 5 ns steps. A 25 ns step limit agrees with 5 ns within 0.04 mV on the
   16-pulse windows and cuts the run to a third.

ENC of 2377 e at tt
   The constant-gm reference's noise reached the CSA's 135 µA fold sink through an 18-fold
   mirror whose RC filter had its pole at 800 kHz, inside the shaping band. The bias block
   gave 6.3 mV rms at out and the CSA's bias path another 2.5 mV, against 0.9 mV from the
   input device. FIX_NOISE

Start-up of 2.65 ms with a GOhm bias filter
   A back-to-back diode filter on the fold-sink gate took milliseconds to settle its last
   tens of millivolts. While it crawled, the holder sank extra current, vf rose, and vf can
   only fall at Idn/C2 (about 9 mV/ms), so out stayed 20 mV low for 2 ms. Bias lines of the
   channel must settle within about 20 µs of power-up.

Charge amplifier
----------------

PMOS cascode load out of saturation
   out sits at the input level plus Vds of Mf, and the input Vsg of this kit is only 0.36 to
   0.50 V, which left 0.22 to 0.45 V above out. The PMOS cascode was dropped for one long
   PMOS source.

Fold sink at the edge of saturation
   The fold sat at 0.29 V against 0.27 V of Vdsat. The diode that sets the fold level was
   narrowed, which lifts the fold to 0.39 to 0.44 V.

No place to break the CSA loop
   A block holds no source, so a 230 Ω rppd (XRo) was put in series with the output. The
   loop testbench injects across it as a Norton equivalent.

Shaper
------

Gain 8 % high
   A 1 MΩ rppd carries about 180 fF to the substrate, as much as Cb itself. Rb was lowered
   to 700 kΩ with the capacitors and input resistors scaled.

Peaking 45 ns beyond 2τ
   The stage loop gain at 1 MHz was only 4 to 9. Smaller Miller capacitors with 50 kΩ
   nulling resistors, and τ lowered to 163 ns, brought the peaking back.

Bias
----

Mirror ratios 18 to 30 % off
   The lv NMOS in weak inversion changes its current by about 40 %/V of drain voltage at
   L = 2 µm. Every sink and the reference diode were cascoded, which brought the error to 1
   to 2.6 %.

Start-up pull-up drawing 290 nA
   Two stacked 0.15/10 µm PMOS with their gates at vss stayed on. They are now gated from the
   cascode line and four are stacked, which leaves 43 nA at tt.
