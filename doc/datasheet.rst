Charge readout channel with baseline holder
===========================================

The channel reads one CdZnTe detector pixel in IHP SG13G2 at 1.2 V. A folded-cascode charge
amplifier (PMOS input, Cf = 200 fF, continuous MOS reset, pole-zero network with N = 10) drives
a CR-RC² shaper with 400 ns nominal peaking, so a charge gives a unipolar positive pulse at
``out`` on top of a baseline at V_BL. A bias generator with its own start-up feeds every block
from inside the channel.

The baseline holder keeps that baseline at V_BL while pulses arrive at up to 500 kHz, where
plain AC coupling would drift by tens of millivolts. An error amplifier compares ``out`` with
``vbl``, and a slew-rate-limited buffer passes the result back into the shaper's virtual
ground. Its PMOS follower charges C1 at most at Idp/C1 (1.6 nA on 198 fF, 8 mV/µs) and its
subthreshold NMOS follower discharges C2 (10 pF) at most at Idn/C2 (Idn = 90 pA), so a fast
pulse barely moves the loop while slow changes of leakage and rate are followed. These design
values are those of the holder's netlist. No block is trimmed, so every offset and baseline
figure below is untrimmed.

Pins
----

.. table:: Ports of the channel cell

   =====  =========  ==========================================================================
   Pin    Direction  Meaning
   =====  =========  ==========================================================================
   in     input      Detector electrode. Electrons are collected, so the signal charge and the
                     detector leakage both flow out of this node.
   out    output     Shaper output. It rests at V_BL and rises by about 20 mV per fC at the
                     peak. The testbenches load it with 1 pF.
   vbl    input      Baseline reference. It drives a gate of the holder's input pair and the
                     reference divider of the shaper's second stage, so it needs a low source
                     impedance.
   vdd    supply     Supply, 1.2 V nominal.
   vss    supply     Ground.
   =====  =========  ==========================================================================

Operating conditions
--------------------

The testbenches run under these conditions, and every figure below is measured within them.

.. table:: Operating conditions

   =========================  ====================================
   Quantity                   Range
   =========================  ====================================
   Supply vdd                 1.08 to 1.32 V
   Temperature                0 to 70 C
   Detector capacitance       6 pF
   Detector leakage           1 to 10 nA
   V_BL                       0.30 V from a 1 kΩ source
   Load on out                1 pF
   Charge                     10 fC, as a 10 ns pulse with 5 ns edges
   =========================  ====================================

The five sign-off corners are tt (27 C, 1.2 V), ss_cold (slow devices and passives, 0 C,
1.08 V), ff_hot (fast devices and passives, 70 C, 1.32 V), ff_hot_rc_slow (fast devices with
slow passives, 70 C, 1.08 V) and ss_cold_rc_fast (slow devices with fast passives, 0 C,
1.32 V). Rows that depend on the leakage run at 1 and 10 nA at each of them.

Main figures
------------

The figures of this section come from the CI run of commit 04c7d2d. The holder runs as its
netlist extracted from the layout, with the other blocks schematic.

.. table:: Figures at the typical corner

   ===========================  ==============  ===========  ==================================
   Quantity                     Value           Limit        Source
   ===========================  ==============  ===========  ==================================
   Charge gain, 1 nA            20.45 mV/fC     15 to 25     extracted holder
   Peaking time, 1 nA           390.8 ns        360 to 440   extracted holder
   Power, bias included         378.2 µW        at most 400  extracted holder
   ENC at 6 pF and 1 nA         354 e rms       at most 400  extracted holder, from .noise
   Holder area                  11,996 µm²      reported     drawn layout of the holder
   ===========================  ==============  ===========  ==================================

The ENC is an estimate from the .noise analysis, because ngspice's devices are silent in a
transient. It is the output noise integrated from 100 Hz to 100 MHz over the pulse height per
electron. The holder's drawn area is 118.4 by 101.3 µm, from the holder's own sign-off in the
same run, and its extraction adds 1,178 fF of wiring capacitance.

Figures at every corner
-----------------------

The tables below are generated from the sign-off values of the run that they name. The first
gives the worst figure of each row and the second every figure at every corner and leakage.
The Source column says which netlists ran. "extracted holder" is the holder's extracted
netlist inside the schematic channel, which is how every testbench that contains the holder
runs. "schematic" marks the benches that contain no holder (the CSA and shaper stability and
the bias start-up). The holder alone, in its own configuration, is fully extracted. The
model's three rows stand pending, because the behavioural model is not built yet.

.. include:: datasheet_table.rst

Waveforms
---------

The plots come from ``make datasheet``, which runs the pulse, train and noise testbenches with
``signoff sim`` and draws them with doc/datasheet_plots.py. Each picture names its generator
and its run in a PNG text chunk. Every run has the holder extracted and the other blocks
schematic, with 1 nA of leakage.

.. figure:: pulse_corners.png

   One 10 fC pulse at the five corners. The corners with fast passives peak near 320 ns and
   those with slow passives near 470 ns (the peaking rows of the table). From the signoff sim
   runs of commit 03fb412, extracted holder.

What is left of a pulse 1.85 µs after the charge is 0.77 to 1.91 mV over the five corners
(tail_mv, printed by the pulse testbench in the same runs). That remainder, present when the
next pulse of a 500 kHz train arrives, sets where the holder parks the baseline during a train.

.. figure:: train_baseline.png

   Baseline over the 256-pulse train at tt, ss_cold and ff_hot, read as out averaged over
   1.75 to 1.95 µs after each pulse, the window of the shift row. From the signoff sim runs of
   commit 03fb412, extracted holder.

The level after the first pulse sits above the resting baseline by the first pulse's own tail.
Over the next few tens of pulses the holder pulls the baseline down to a steady level, and the
shift row is that level less the one after the first pulse. Of the three corners it is largest
at ss_cold, which has the slowest shaper of them.

.. figure:: noise_spectrum.png

   Output noise density at out at tt, with 6 pF and 1 nA at the input. From the signoff sim
   run of commit 03fb412 (noise testbench), extracted holder.

The same run prints 1,160 µV rms at out over 100 Hz to 100 MHz, and the noise testbench
divides it by the pulse height per electron for the ENC of 354 e.

Error budget
------------
