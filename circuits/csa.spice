* charge-sensitive amplifier, PMOS-input folded cascode with MOS reset and pole-zero network

.subckt csa in out pz vdd vss ibias

* bias current in, local PMOS mirror (2.5 uA per 16u/4u finger)
XMpb ibias ibias vdd vdd sg13_lv_pmos w=64u l=4u ng=4 as=21.76p ad=21.76p ps=128.68u pd=128.68u  ; 4 fingers take 10 uA
XMpl amp ibias vdd vdd sg13_lv_pmos w=96u l=4u ng=6 as=32.64p ad=32.64p ps=192.68u pd=192.68u  ; 6 fingers, 15 uA output branch
XMpr vbn ibias vdd vdd sg13_lv_pmos w=48u l=4u ng=3 as=16.32p ad=16.32p ps=96.68u pd=96.68u  ; 3 fingers, 7.5 uA NMOS reference
XMpn vcn ibias vdd vdd sg13_lv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 1 finger, 2.5 uA cascode bias

* NMOS reference and filtered sink gate
XMnr vbn vbn vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one finger of the fold sink
* Back-to-back diodes of near-zero bias form a GOhm filter, so the reference's noise is
* cut far below the shaping band before the 18x mirror. Each diode conducts hard while the
* gate line is more than about 0.2 V off, so the line still charges quickly at power-up.
XMrfa vbn vbn vbnf vss sg13_lv_nmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u  ; pulls vbnf up
XMrfb vbnf vbnf vbn vss sg13_lv_nmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u  ; pulls vbnf down
XCf1 vbnf vss cap_cmim w=36u l=36u  ; 2 pF filter cap
XMnm vrst vbn vss vss sg13_lv_nmos w=0.2u l=10u as=0.07p ad=0.07p ps=1.08u pd=1.08u  ; about 0.35 uA for the reset replica

* input device and fold
XM1 fold in vdd vdd sg13_lv_pmos w=128u l=0.35u ng=32 as=43.52p ad=43.52p ps=256.68u pd=256.68u  ; gm over 2 mS at 120 uA
XM2 fold vbnf vss vss sg13_lv_nmos w=36u l=4u ng=18 as=12.24p ad=12.24p ps=72.68u pd=72.68u  ; 18 fingers, 135 uA, long for low gm
XM3 amp vcn fold vss sg13_lv_nmos w=12u l=0.35u ng=6 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; NMOS cascode, 15 uA

* The output resistor isolates the cascode node from the pole-zero load and adds a zero near 500 MHz.
* The margin bench injects across it.
XRo amp out vss rppd w=2u l=1.5u b=0  ; about 230 ohm

* cascode gate bias
XMc1 vcn vcn xcn vss sg13_lv_nmos w=2u l=0.35u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; M3 density, cancels its Vgs
XMc2 xcn xcn vss vss sg13_lv_nmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; sets the fold level near 0.4 V

* reset gate line
* The replica of the input device runs at low density, so its node sits a fixed step above the input level.
XMr1 rref rref vdd vdd sg13_lv_pmos w=4u l=0.35u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; one input finger
XMr2 vrst vrst rref rref sg13_lv_pmos w=20u l=2u ng=40 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; 40 reset units in parallel
XCr vrst vdd cap_cmim w=26u l=26u  ; 1 pF gate line decoupling

* feedback and pole-zero network
XCfb in out cap_cmim w=8.1u l=8.1u  ; Cf 100 fF
* Mf and Mpz keep their wells on out, so their Vsg is out - vrst and Vds grows by about 70 mV a decade of current.
XMf in vrst out out sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; reset unit, subthreshold, long for low DIBL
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
XW_vcn vcn vss cparasitic c=3f
XW_xcn xcn vss cparasitic c=2f
XW_rref rref vss cparasitic c=2f
XW_vrst vrst vss cparasitic c=8f

.ends csa
