* model bench: output current of the holder's error amplifier against out and ve
* The grid reaches from 60 mV under V_BL to the top of a pulse.
.param vbl=0.30
.csparam vbl={vbl}

Vdd vdd 0 dc {vdd}
Xbias vdd 0 ib_csa_load ib_shp_load ib_amp ib_buf vgref bias
.include bias_loads.inc

Xblh sense vbl fb vdd 0 ib_amp ib_buf blh
Vbl vbl_source 0 dc {vbl}
Rbl vbl_source vbl 1k
Vsense sense 0 dc {vbl}
Evg vg 0 vgref 0 1
Vfb vg fb dc 0
Vve xblh.ve 0 dc 0.3

.option method=gear reltol=1e-4 rshunt=1e12
.control
* dc methods first, then a 3 ms power-up as the operating point if they fail
optran 1 1 1 1u 3m 0
let low = vbl - 60m
let high = vbl + 300m
dc Vve 0 1.2 20m Vsense $&low $&high 5m
let out_level = v(sense)
wrdata amp_grid.txt out_level i(Vve)
.endc
