* charge-sensitive amplifier, PMOS-input folded cascode with MOS reset and pole-zero network

.subckt csa in out pz vdd vss ibias

* bias current in, local PMOS mirror (0.625 uA per 16u/8u finger)
* The mirror runs in weak inversion so that the output load keeps saturation about 130 mV from vdd.
* Only the load sits on the filtered gate ibf. The load's gate-drain capacitance couples out into
* ibf, and with the NMOS reference and cascode bias on ibf as well that made a positive loop
* through the fold sink near 10 kHz. Their own gate lines are filtered further down.
XMpb ibias ibias vdd vdd sg13_lv_pmos w=256u l=8u ng=16 as=87.04p ad=87.04p ps=514.7u pd=514.7u  ; 16 fingers take 10 uA
XMpl amp ibf vdd vdd sg13_lv_pmos w=320u l=8u ng=20 as=108.8p ad=108.8p ps=642.7u pd=642.7u  ; 20 fingers, 12.5 uA output branch, so the cascode takes most of the fold current
XMpr vbn ibias vdd vdd sg13_lv_pmos w=192u l=8u ng=12 as=65.28p ad=65.28p ps=386.7u pd=386.7u  ; 12 fingers, 7.5 uA NMOS reference
XMpn vcnd ibias vdd vdd sg13_lv_pmos w=64u l=8u ng=4 as=21.76p ad=21.76p ps=128.7u pd=128.7u  ; 4 fingers, 2.5 uA cascode bias
XRfp ibias ibf vss rppd w=0.5u l=961.5u b=0  ; 500 kOhm, 10 us with XCfp
XCfp ibf vdd cap_cmim w=115.5u l=115.5u  ; 20 pF, a large C keeps the resistor's own noise low

* NMOS reference and filtered sink gate
XMnr vbn vbn vss vss sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; one finger of the fold sink
* Every mirror gate line is filtered near 8 to 32 kHz. Keep these time constants at or
* below about 20 us, because a slower line drags the baseline holder at power-up.
XRfn vbn vbnf vss rppd w=0.5u l=1923u b=0  ; 1 MOhm, 20 us with XCf1, the reference and the bias core are the largest noise after the input device
XCf1 vbnf vss cap_cmim w=115.5u l=115.5u  ; 20 pF, the 31x mirror needs the quietest gate
XMnm vrst vbn vss vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; about 130 nA, gives Mf near 75 mV of Vds at 1 nA

* input device and fold
XM1 fold in vdd vdd sg13_lv_pmos w=192u l=0.5u ng=192 as=65.3p ad=65.3p ps=516u pd=516u  ; 1u fingers in moderate inversion for Vsg near 0.38 V at ff and 70 C, about 3 mS
XM2 fold vbnf vss vss sg13_lv_nmos w=124u l=8u ng=31 as=42.16p ad=42.16p ps=248.7u pd=248.7u  ; 31 fingers, 232 uA, long for low gm and a high fold resistance
XM3 amp vcn fold vss sg13_lv_nmos w=48u l=4u ng=12 as=16.32p ad=16.32p ps=100.7u pd=100.7u  ; NMOS cascode, 12.5 uA in weak inversion, 4u long for gm ro near 40

* The output resistor isolates the cascode node from the pole-zero load and adds a zero near 500 MHz.
* The margin bench injects across it.
XRo amp out vss rppd w=2u l=1.5u b=0  ; about 230 ohm

* cascode gate bias
XMc1 vcnd vcnd xcn vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; M3 finger at 4x its density, lifts the fold 40 mV over XMc2
XMc2 xcn xcn vss vss sg13_lv_nmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; sets the fold level near 0.45 V
XRfc vcnd vcn vss rppd w=0.5u l=961.5u b=0  ; 500 kOhm, 5 us with XCfc
XCfc vcn vss cap_cmim w=81.6u l=81.6u  ; 10 pF, the wide fold node couples the cascode gate into the output

* reset gate line
* The replica of the input device runs at low density, so its node sits a fixed step above the input level.
XMr1 rref rref vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one input finger
XMr2 vrst vrst rref rref sg13_lv_pmos w=20u l=2u ng=40 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; 40 reset units in parallel
XCr vrst vdd cap_cmim w=26u l=26u  ; 1 pF gate line decoupling

* feedback and pole-zero network
XCfb in out cap_cmim w=11.5u l=11.5u  ; Cf 200 fF, halves the output step of a 10 fC charge
* Mf and Mpz keep their wells on out, so their Vsg is out - vrst and Vds grows by about 70 mV a decade of current.
XMf in vrst out out sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; reset unit, subthreshold, long for low DIBL
* Cpz is N Cf exactly, as ten units beside the ten Mpz copies.
XCpz1 pz out cap_cmim w=11.5u l=11.5u
XCpz2 pz out cap_cmim w=11.5u l=11.5u
XCpz3 pz out cap_cmim w=11.5u l=11.5u
XCpz4 pz out cap_cmim w=11.5u l=11.5u
XCpz5 pz out cap_cmim w=11.5u l=11.5u
XCpz6 pz out cap_cmim w=11.5u l=11.5u
XCpz7 pz out cap_cmim w=11.5u l=11.5u
XCpz8 pz out cap_cmim w=11.5u l=11.5u
XCpz9 pz out cap_cmim w=11.5u l=11.5u
XCpz10 pz out cap_cmim w=11.5u l=11.5u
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
