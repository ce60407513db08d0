* baseline holder error amplifier
.subckt blh_amp out vbl ve vdd vss ibamp

* tail and cascode bias
XMbias ibamp ibamp vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; takes 1 uA
XMtail tail ibamp vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1 uA, 137 mV above its saturation voltage at ss_cold under the long pair
XMcb vcas ibamp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 0.25 uA for the cascode gate
XMvc vcas vcas vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; narrow and long, about 0.15 V above the cascodes' Vgs

* input pair, drawn as a 2x2 common centroid (M1a M2a over M2b M1b)
* out on the diode side, so ve rises with out
XM1a d1 out tail tail sg13_lv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 2 x 24 um2 a side against offset, long for a high tail so ve has room at ff and 10 nA
XM2a ve vbl tail tail sg13_lv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM2b ve vbl tail tail sg13_lv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM1b d1 out tail tail sg13_lv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* cascoded mirror load
* The lv NMOS loses output resistance to its pocket implant even when long, so the load is cascoded for gain.
XM5 d1 vcas x1 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; short cascode, Gd near 150 so G stays within 100 to 300
XM6 ve vcas x2 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 x1 d1 vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; long, small gm against the pair's
XM4 x2 d1 vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends blh_amp
