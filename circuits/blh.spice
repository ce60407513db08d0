* baseline holder, the drawn cell
.include blh_amp.spice
.include blh_buffer.spice

.subckt blh out vbl fb vdd vss ibamp ibbuf
Xamp out vbl ve vdd vss ibamp blh_amp
Xbuffer ve fb vdd vss ibbuf vl vf blh_buffer
.ends blh
