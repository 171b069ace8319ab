* Quadrature divider with its CK and CK90 buffers
.subckt divq clkp clkn ck ck90 ip in qp qn ibias_div ibias_ck ibias_ck90 vdd vss
xdiv2 clkp clkn ip in qp qn ibias_div vdd vss div2_cml
xbufck ip in ck ibias_ck vdd vss cml2cmos
xbufck90 qp qn ck90 ibias_ck90 vdd vss cml2cmos
.ends divq
