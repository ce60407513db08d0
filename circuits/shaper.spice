* CR-RC^2 shaper, two Miller OTA stages

* The stage loops close outside the cell (feedback1 to v1, feedback2 to out), so a
* bench can open them without touching the devices.
.subckt shaper vg out vbl vgref vdd vss ibias v1 feedback1 feedback2

* bias
XMpb ibias ibias vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u ; 5 uA diode, low Vsg at 1.08 V
XMpc nbias ibias vdd vdd sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u ; 2.5 uA into the NMOS diode
XMnb nbias nbias vss vss sg13_lv_nmos w=10u l=2u ng=5 as=3.4p ad=3.4p ps=20.7u pd=20.7u ; five 0.5 uA units, weak inversion for low Vdsat

* stage 1, CR
* Stage 1 is set to 153 ns and stage 2 to 146 ns, not 175 ns, because the CSA's rise and
* the finite loop gain of the two stages add to the peaking time.
XMt1 tail1 nbias vss vss sg13_lv_nmos w=24u l=2u ng=12 as=8.16p ad=8.16p ps=48.7u pd=48.7u ; 12 units, 6 uA tail
XMa1 mirror1 vg tail1 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u ; narrow for a larger Vgs, keeps the pair saturated at ff and 1.08 V
XMb1 first1 vgref tail1 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u ; matched to the left half
XMc1 mirror1 mirror1 vdd vdd sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=2.04p ps=12.7u pd=12.7u ; mirror load, 1u for a small Vsg, since the pair's drain sits only Vsg below vdd
XMd1 first1 mirror1 vdd vdd sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=2.04p ps=12.7u pd=12.7u ; matched to the diode
XMe1 v1 first1 vdd vdd sg13_lv_pmos w=24u l=1u ng=8 as=8.16p ad=8.16p ps=48.7u pd=48.7u ; 4x the load for zero systematic offset
XMf1 v1 nbias vss vss sg13_lv_nmos w=48u l=2u ng=24 as=16.3p ad=16.3p ps=96.7u pd=96.7u ; 24 units, 12 uA, sinks the Rin current at full swing
XRz1 first1 comp1 vss rppd w=0.5u l=98.0u b=0 ; nulling resistor, zero into the left half plane
XCc1 comp1 v1 cap_cmim w=12.25u l=12.25u ; Miller capacitor, scaled with the pair gm
XR1_1 feedback1 rfb1 vss rppd w=0.5u l=149.3u b=0 ; R1 = 385k in five segments, 153 ns with Cs1
XR1_2 rfb1 rfb2 vss rppd w=0.5u l=149.3u b=0 ; same
XR1_3 rfb2 rfb3 vss rppd w=0.5u l=149.3u b=0 ; same
XR1_4 rfb3 rfb4 vss rppd w=0.5u l=149.3u b=0 ; same
XR1_5 rfb4 vg vss rppd w=0.5u l=149.3u b=0 ; same
XCs1 vg feedback1 cap_cmim w=16.33u l=16.33u ; Cs1 = 0.4 pF, 250 mV per 100 fC

* stage 2, RC^2
XRp_1 v1 lowpass vss rppd w=2u l=173.4u b=0 ; Rp, half of Rin, 2u wide for low thermal noise
XRa_1 lowpass sum2 vss rppd w=2u l=173.4u b=0 ; Ra, other half of Rin
XCp lowpass vss cap_cmim w=92.94u l=92.94u ; 146 ns with Rp || Ra
XRb_1 feedback2 rb1 vss rppd w=2u l=278.9u b=0 ; Rb = 3.2 Rin
XRb_2 rb1 rb2 vss rppd w=2u l=278.9u b=0 ; same
XRb_3 rb2 rb3 vss rppd w=2u l=278.9u b=0 ; same
XRb_4 rb3 sum2 vss rppd w=2u l=278.9u b=0 ; same
XCb sum2 feedback2 cap_cmim w=25.91u l=25.91u ; 146 ns with Rb
XMt2 tail2 nbias vss vss sg13_lv_nmos w=32u l=2u ng=16 as=10.9p ad=10.9p ps=64.7u pd=64.7u ; 16 units, 8 uA tail
XMa2 mirror2 sum2 tail2 vss sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; pair in weak inversion, gm near 2I/(n Ut)
XMb2 first2 vref2 tail2 vss sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; matched to the left half
XMc2 mirror2 mirror2 vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; mirror load, 2u long for low gm and flicker
XMd2 first2 mirror2 vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; matched to the diode
XMe2 out first2 vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=32.7u pd=32.7u ; 2x the load for zero systematic offset
XMf2 out nbias vss vss sg13_lv_nmos w=32u l=2u ng=16 as=10.9p ad=10.9p ps=64.7u pd=64.7u ; 16 units, 8 uA
XRz2 first2 comp2 vss rppd w=0.5u l=98.0u b=0 ; nulling resistor, zero into the left half plane
XCc2 comp2 out cap_cmim w=18.26u l=18.26u ; Miller capacitor, scaled with the pair gm

* stage 2 reference
* Series copies of Rin and Rb make the divider ratio track the gain, so out = vbl
* when v1 = vgref. The copies are a quarter of the signal width and four in series, so the
* draw on vgref and vbl stays near 0.2 uA at vgref = 0.93 V.
XRx1a vgref refmid1 vss rppd w=0.5u l=173.4u b=0 ; copy of Rp
XRx1b refmid1 refin1 vss rppd w=0.5u l=173.4u b=0 ; copy of Ra
XRx2a refin1 refmid2 vss rppd w=0.5u l=173.4u b=0 ; copy of Rp
XRx2b refmid2 refin2 vss rppd w=0.5u l=173.4u b=0 ; copy of Ra
XRx3a refin2 refmid3 vss rppd w=0.5u l=173.4u b=0 ; copy of Rp
XRx3b refmid3 refin3 vss rppd w=0.5u l=173.4u b=0 ; copy of Ra
XRx4a refin3 refmid4 vss rppd w=0.5u l=173.4u b=0 ; copy of Rp
XRx4b refmid4 vref2 vss rppd w=0.5u l=173.4u b=0 ; copy of Ra
XRy1_1 vbl refb1_1 vss rppd w=0.5u l=278.9u b=0 ; copy of Rb
XRy1_2 refb1_1 refb1_2 vss rppd w=0.5u l=278.9u b=0 ; same
XRy1_3 refb1_2 refb1_3 vss rppd w=0.5u l=278.9u b=0 ; same
XRy1_4 refb1_3 refbl1 vss rppd w=0.5u l=278.9u b=0 ; same
XRy2_1 refbl1 refb2_1 vss rppd w=0.5u l=278.9u b=0 ; copy of Rb
XRy2_2 refb2_1 refb2_2 vss rppd w=0.5u l=278.9u b=0 ; same
XRy2_3 refb2_2 refb2_3 vss rppd w=0.5u l=278.9u b=0 ; same
XRy2_4 refb2_3 refbl2 vss rppd w=0.5u l=278.9u b=0 ; same
XRy3_1 refbl2 refb3_1 vss rppd w=0.5u l=278.9u b=0 ; copy of Rb
XRy3_2 refb3_1 refb3_2 vss rppd w=0.5u l=278.9u b=0 ; same
XRy3_3 refb3_2 refb3_3 vss rppd w=0.5u l=278.9u b=0 ; same
XRy3_4 refb3_3 refbl3 vss rppd w=0.5u l=278.9u b=0 ; same
XRy4_1 refbl3 refb4_1 vss rppd w=0.5u l=278.9u b=0 ; copy of Rb
XRy4_2 refb4_1 refb4_2 vss rppd w=0.5u l=278.9u b=0 ; same
XRy4_3 refb4_2 refb4_3 vss rppd w=0.5u l=278.9u b=0 ; same
XRy4_4 refb4_3 vref2 vss rppd w=0.5u l=278.9u b=0 ; same
XCr vref2 vss cap_cmim w=115.5u l=115.5u ; 20 pF against the kT/C noise of the divider, 12 us

* wiring
XW_vg vg vss cparasitic c=10f
XW_v1 v1 vss cparasitic c=10f
XW_out out vss cparasitic c=10f
XW_feedback1 feedback1 vss cparasitic c=5f
XW_feedback2 feedback2 vss cparasitic c=5f
XW_vgref vgref vss cparasitic c=5f
XW_vbl vbl vss cparasitic c=5f
XW_ibias ibias vss cparasitic c=5f
XW_nbias nbias vss cparasitic c=10f
XW_lowpass lowpass vss cparasitic c=5f
XW_sum2 sum2 vss cparasitic c=5f
XW_vref2 vref2 vss cparasitic c=5f
XW_tail1 tail1 vss cparasitic c=2f
XW_mirror1 mirror1 vss cparasitic c=2f
XW_first1 first1 vss cparasitic c=3f
XW_comp1 comp1 vss cparasitic c=2f
XW_tail2 tail2 vss cparasitic c=2f
XW_mirror2 mirror2 vss cparasitic c=2f
XW_first2 first2 vss cparasitic c=3f
XW_comp2 comp2 vss cparasitic c=2f

.ends shaper
