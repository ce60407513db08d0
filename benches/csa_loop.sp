* csa_loop: CSA phase margin, double injection across the output resistor

Vdd vdd 0 {vdd}
Xbias vdd 0 ib_csa ib_shp ib_amp ib_buf vgref bias

* stand-in loads for the other bias outputs
XMl1 ib_shp ib_shp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMl2 ib_amp ib_amp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMl3 ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* detector
Cdet in 0 6p
Ileak in 0 1n

* pz into the shaper's virtual ground, held at vgref
X1 in out vgref vdd 0 ib_csa csa

* Both injections are current sources, so the loop stays closed through the output resistor.
* A copy of that resistor gives its impedance at this corner.
Iv x1.amp out DC 0 AC 0
Ii 0 x1.amp DC 0 AC 0
Vt rt 0 DC 0 AC 1
XRt rt 0 0 rppd w=2u l=1.5u b=0

* 1 TOhm from every node to ground lets the dc methods converge: the CSA input's only dc
* path is a reset carrying 1 nA. It draws under 1 pA, far below the picoamp currents here.
.option method=gear reltol=1e-4 rshunt=1e12

.control
* dc methods first, then a 3 ms power-up as the operating point if they fail
optran 1 1 1 1u 3m 0
op
let vin = v(in)
let vout = v(out)
let vref = v(vgref)
echo "csa_in_v = $&vin"
echo "csa_out_v = $&vout"
echo "vgref_v = $&vref"

* voltage injection: a series source vz in the output equals the resistor plus vz/Zr from amp to out
alter @Iv[acmag] = 1
alter @Ii[acmag] = 0
ac dec 50 1k 2g
let zr = -1/i(Vt)
let va = v(x1.amp)
let tv = -va/(va + zr)

* current injection into the amplifier side
alter @Iv[acmag] = 0
alter @Ii[acmag] = 1
ac dec 50 1k 2g
let zr2 = ac1.zr
let ir = (v(x1.amp) - v(out))/zr2
let ti = (1 - ir)/ir

let tv2 = ac1.tv
let tv_real = real(tv2)
let tv_imag = imag(tv2)
let ti_real = real(ti)
let ti_imag = imag(ti)
wrdata csa_loop.txt tv_real tv_imag ti_real ti_imag
.endc
.end
