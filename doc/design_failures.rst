Design failures
===============

Each failure met while the first cut was built, with its cause and the fix that was kept.
Every figure here comes from the schematic, in a single-bench ``signoff sim`` run or a
block's own testbench at the corner named, made while that block was being built. The
figures of the finished channel are those of the README, from its CI run.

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
   input device. The gates of the CSA's load, fold sink and cascode now sit behind
   500 kOhm and 10 to 20 pF (5 to 10 µs), the reference's replica sink behind 1 MOhm and
   10 pF, the input device is four times wider at 200 µA, and the shaper's second stage runs
   at a quarter of its former resistance with more current. ENC is 291 e at tt.

Start-up of 2.65 ms with a GOhm bias filter
   A back-to-back diode filter on the fold-sink gate took milliseconds to settle its last
   tens of millivolts. While it crawled, the holder sank extra current, vf rose, and vf can
   only fall at Idn/C2 (about 9 mV/ms), so out stayed 20 mV low for 2 ms. Bias lines of the
   channel must settle within about 20 µs of power-up.

Operating point that does not converge at ss_cold
   At ss_cold gmin and source stepping failed, and ngspice fell back to its default 10 µs
   pseudo-transient, which stopped with out at 3 mV and the holder far from settled. The
   benches carried on and measured that state. Three quarters of the mismatch samples of the
   CSA with its bias failed the same way. The CSA's input has no dc path but a subthreshold
   reset carrying 1 nA, which leaves Newton's method little to hold on to. Every bench now
   asks for a 3 ms pseudo-transient when the dc methods fail, which is a power-up that the
   start-up row shows settles within 1 ms, and the measurements refuse any run whose
   transient operating point was shorter than 2 ms or did not finish.

Start-up reference taken with no supply
   The start-up bench ramps its supply, so its pseudo-transient operating point ran with the
   supply at zero whenever the dc methods failed, and out_op read 0 V. The supply is now flat
   for the operating point and its ramp is set with alter afterwards.

Leakage step that the holder cannot follow quickly
   A 9 nA step throws out 0.1 V up. The holder pulls it back within 100 µs but overshoots,
   and vf then falls only at Idn/C2, so out was still moving by 0.2 mV in the last 100 µs of
   a 0.4 ms run at ss_cold. The step became a 100 µs ramp and the run 1 ms long.

Slow tail from the pole-zero network
   The train shifted by −10 mV at ss_cold, beyond its 8 mV limit. The single pulse still
   stood 7 mV high 1.85 µs after the charge, though the same charge put straight into vg
   left 1.8 mV. 12 % of N Q reached vg over microseconds even at 2 fC. The CSA's gain of
   about a thousand leaves Ctot/(A Cf) of the charge on the 7.7 pF at its input, so out
   decays about 10 % slower than Cf/gf and the zero of Cpz with Mpz misses that pole. A
   longer cascode raised the fast share only from 88 to 90 %, because the lv NMOS keeps a low
   output resistance. Cpz is now eleven units against ten Mpz copies, which puts 98 % of N Q
   into vg within 0.5 µs at tt and ss_cold and 94 % at ff_hot.

Planted fault not counted as caught
   With C2 returned to vdd, out ended 262 mV below its operating point, and the start-up
   measurement stopped with an error. The fault check counts an error as a crash, not as a
   catch. settle_ms is now the last time out lies outside the band within the run, which is
   the run's 3 ms when out never settles, so the row fails with a figure. The measurement
   refuses runs shorter than 2 ms so that such a figure can never pass.

Testbench slips
   A save list given before .noise left the noise analysis without its vectors, and before
   an op it hid the probed nodes, so noise runs first and saves come after the op. ``temp``
   is no parameter in ngspice, so the shot-noise resistor is held at 27 C by its own
   instance temperature. The first pulse measurement divided by a fixed 10 fC, so a run at
   another charge read a wrong gain; the deck now carries its charge as a constant trace.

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
