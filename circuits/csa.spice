* charge-sensitive amplifier, PMOS-input folded cascode with MOS reset and pole-zero network

.subckt csa in out pz vdd vss ibias

* bias current in, local PMOS mirror (2.5 uA per 16u/4u finger)
XMpb ibias ibias vdd vdd sg13_lv_pmos w=64u l=4u ng=4 as=21.76p ad=21.76p ps=128.68u pd=128.68u  ; 4 fingers take 10 uA
XMpl amp ibf vdd vdd sg13_lv_pmos w=96u l=4u ng=6 as=32.64p ad=32.64p ps=192.68u pd=192.68u  ; 6 fingers, 15 uA output branch
XMpr vbn ibf vdd vdd sg13_lv_pmos w=48u l=4u ng=3 as=16.32p ad=16.32p ps=96.68u pd=96.68u  ; 3 fingers, 7.5 uA NMOS reference
XMpn vcnd ibf vdd vdd sg13_lv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 1 finger, 2.5 uA cascode bias
XRfp ibias ibf vss rppd w=0.5u l=961.5u b=0  ; 500 kOhm, 10 us with XCfp
XCfp ibf vdd cap_cmim w=115.5u l=115.5u  ; 20 pF, a large C keeps the resistor's own noise low

* NMOS reference and filtered sink gate
XMnr vbn vbn vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one finger of the fold sink
* Every mirror gate line is filtered near 16 to 32 kHz. Keep these time constants at or
* below about 20 us, because a slower line drags the baseline holder at power-up.
XRfn vbn vbnf vss rppd w=0.5u l=961.5u b=0  ; 500 kOhm, 10 us with XCf1
XCf1 vbnf vss cap_cmim w=115.5u l=115.5u  ; 20 pF, the 29x mirror needs the quietest gate
XMnm vrst vbn vss vss sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; about 80 nA, gives Mf near 75 mV of Vds at 1 nA

* input device and fold
XM1 fold in vdd vdd sg13_lv_pmos w=512u l=0.35u ng=128 as=174.1p ad=174.1p ps=1025u pd=1025u  ; 4u fingers in weak inversion, about 4.5 mS at 200 uA, gate near 1.7 pF
XM2 fold vbnf vss vss sg13_lv_nmos w=58u l=4u ng=29 as=19.72p ad=19.72p ps=116.7u pd=116.7u  ; 29 fingers, 217 uA, long for low gm
XM3 amp vcn fold vss sg13_lv_nmos w=24u l=1u ng=6 as=8.16p ad=8.16p ps=48.68u pd=48.68u  ; NMOS cascode, 15 uA, long and wide for more output resistance

* The output resistor isolates the cascode node from the pole-zero load and adds a zero near 500 MHz.
* The margin bench injects across it.
XRo amp out vss rppd w=2u l=1.5u b=0  ; about 230 ohm

* cascode gate bias
XMc1 vcnd vcnd xcn vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; M3 density, cancels its Vgs
XMc2 xcn xcn vss vss sg13_lv_nmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; sets the fold level near 0.4 V
XRfc vcnd vcn vss rppd w=0.5u l=961.5u b=0  ; 500 kOhm, 5 us with XCfc
XCfc vcn vss cap_cmim w=81.6u l=81.6u  ; 10 pF, the wide fold node couples the cascode gate into the output

* reset gate line
* The replica of the input device runs at low density, so its node sits a fixed step above the input level.
XMr1 rref rref vdd vdd sg13_lv_pmos w=4u l=0.35u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; one input finger
XMr2 vrst vrst rref rref sg13_lv_pmos w=20u l=2u ng=40 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; 40 reset units in parallel
XCr vrst vdd cap_cmim w=26u l=26u  ; 1 pF gate line decoupling

* feedback and pole-zero network
XCfb in out cap_cmim w=8.1u l=8.1u  ; Cf 100 fF
* Mf and Mpz keep their wells on out, so their Vsg is out - vrst and Vds grows by about 70 mV a decade of current.
XMf in vrst out out sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; reset unit, subthreshold, long for low DIBL
* Cpz has one unit more than the ten Mpz copies. The CSA's finite gain leaves about a tenth
* of the charge on the 7.7 pF at its input, so out decays about 10 % slower than Cf over
* Mf's conductance, and the eleventh unit moves the zero onto that pole. With ten units the
* last 12 % of N Q reached vg over microseconds and lifted the tail 2 us after a pulse.
XCpz1 pz out cap_cmim w=8.1u l=8.1u
XCpz2 pz out cap_cmim w=8.1u l=8.1u
XCpz3 pz out cap_cmim w=8.1u l=8.1u
XCpz4 pz out cap_cmim w=8.1u l=8.1u
XCpz5 pz out cap_cmim w=8.1u l=8.1u
XCpz6 pz out cap_cmim w=8.1u l=8.1u
XCpz7 pz out cap_cmim w=8.1u l=8.1u
XCpz8 pz out cap_cmim w=8.1u l=8.1u
XCpz9 pz out cap_cmim w=8.1u l=8.1u
XCpz10 pz out cap_cmim w=8.1u l=8.1u
XCpz11 pz out cap_cmim w=8.1u l=8.1u
XMpz1 pz vrst out out sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpz2 pz vrst out out sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpz3 pz vrst out out sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpz4 pz vrst out out sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpz5 pz vrst out out sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpz6 pz vrst out out sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpz7 pz vrst out out sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpz8 pz vrst out out sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpz9 pz vrst out out sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpz10 pz vrst out out sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire load
XW_in in vss cparasitic c=10f
XW_out out vss cparasitic c=10f
XW_amp amp vss cparasitic c=3f
XW_pz pz vss cparasitic c=10f
XW_fold fold vss cparasitic c=5f
XW_ibias ibias vss cparasitic c=5f
XW_vbn vbn vss cparasitic c=5f
XW_vbnf vbnf vss cparasitic c=5f
XW_ibf ibf vss cparasitic c=5f
XW_vcnd vcnd vss cparasitic c=3f
XW_vcn vcn vss cparasitic c=3f
XW_xcn xcn vss cparasitic c=2f
XW_rref rref vss cparasitic c=2f
XW_vrst vrst vss cparasitic c=8f

.ends csa
