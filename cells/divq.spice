* Quadrature divider with its CK and CK90 buffers
.subckt divq clkp clkn ck ck90 ip in qp qn ibias_div ibias_ck ibias_ck90 vdd vss
xdiv2 clkp clkn ip in qp qn ibias_div gate_p gate_n vdd vss div2_cml_core
xbufck ip in ck ibias_ck ck_bias_p ck_bias_n vdd vss cml2cmos_core
xbufck90 qp qn ck90 ibias_ck90 ck90_bias_p ck90_bias_n vdd vss cml2cmos_core
.ends divq
