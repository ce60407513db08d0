* channel test fixture
* Detector 6 pF with its leakage, V_BL through 1 kOhm, 1 pF on out. Charge arrives as a
* current pulse with 5 ns edges and a 10 ns full width, so its peak is the charge over 10 ns.

.param vbl=0.30 ileak=1n qin=10f

Vbl vbl_source 0 dc {vbl}
Rbl vbl_source vbl 1k
Cdet in 0 6p
Ileak in 0 dc {ileak}
Cload out 0 1p


* 1 TOhm from every node to ground lets the dc methods converge: the CSA input's only dc
* path is a reset carrying 1 nA. It draws under 1 pA, far below the picoamp currents here.
.option method=gear reltol=1e-4 rshunt=1e12
