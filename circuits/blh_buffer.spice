* slew-rate-limited buffer of the baseline holder
* vl and vf are ports, so that a bench can probe them by the same name in the extracted holder
.subckt blh_buffer ve fb vdd vss ibbuf vl vf

* current ladder
* Each step divides by the finger ratio of devices of one size, so the ratios hold over corners.
XMd1 ibbuf ibbuf vdd vdd sg13_lv_pmos w=10u l=4u ng=10 as=3.4p ad=3.4p ps=26.8u pd=26.8u  ; 1 uA in, 100 nA a finger
XMib fb ibbuf vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; Ib, 100 nA into vg
XMa n100 ibbuf vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 100 nA branch
XMnd1 n100 n100 vss vss sg13_lv_nmos w=5u l=10u ng=10 as=1.7p ad=1.7p ps=11.8u pd=11.8u  ; 10 nA a finger
XMna p10 n100 vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 10 nA branch
XMpd2 p10 p10 vdd vdd sg13_lv_pmos w=12.5u l=10u ng=25 as=4.25p ad=4.25p ps=26u pd=26u  ; 0.4 nA a finger
XMidp vl p10 vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3 as=0.51p ad=0.51p ps=4.36u pd=4.36u  ; Idp 1.6 nA, 8 mV/us on C1
XMb1 n90 p10 pb1 vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; six in series, 90 pA
XMb2 pb1 p10 pb2 vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb3 pb2 p10 pb3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb4 pb3 p10 pb4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb5 pb4 p10 pb5 vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb6 pb5 p10 vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Idn mirror
* One to one between equal NMOS stacks, because an NMOS diode at 90 pA sits in triode at ff_hot and a ratio mirror would fail there.
XMdn1 n90 n90 dn1 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; diode stack, 60 um long against the ff_hot floor
XMdn2 dn1 n90 dn2 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdn3 dn2 n90 dn3 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdn4 dn3 n90 dn4 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdn5 dn4 n90 dn5 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdn6 dn5 n90 vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMidn1 vf n90 sn1 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; Idn 90 pA
XMidn2 sn1 n90 sn2 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMidn3 sn2 n90 sn3 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMidn4 sn3 n90 sn4 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMidn5 sn4 n90 sn5 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMidn6 sn5 n90 vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS follower on C1
XMp vss ve vl vl sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; own well for unity gain, wide for a small Vsg so ve rests near 0.25 V
XC1 vl vss cap_cmim w=11.5u l=11.5u  ; 198 fF, tau1 = C1 nVT/Idp = 4 us

* subthreshold NMOS follower on C2
XMn1 vdd vl mn1 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; three in series, against its own floor at ff_hot
XMn2 mn1 vl mn2 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn3 mn2 vl vf vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC2a vf vss cap_cmim w=58u l=58u  ; 10 pF in two halves, tau2 = C2 VT/Idn = 2.9 ms
XC2b vf vss cap_cmim w=58u l=58u  ; one MIM may not exceed 5625 um2 (MIM.g)

* output device
XMo fb vf ns vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; sinks Ib plus N times the leakage, narrow to lift vf and so ve near 0.4 V
XRs ns vss vss rppd w=0.5u l=48u b=19  ; 500 kOhm sets g_o near 1.5 uS and so the loop gain
.ends blh_buffer
