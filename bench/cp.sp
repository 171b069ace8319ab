Charge pump currents, matching and leakage
*cells: cp lpf

.options method=trap

* Supplies and bias, one supply for the idle pump to read its power
vdd vdd 0 {vdd}
vdd0 vdd0 0 {vdd}
vlo lo 0 0

* Output voltage, one ammeter a pump
vout vs 0 0.85
vau vs outu 0
vad vs outd 0
vao vs outo 0
vau0 vs outu0 0
vad0 vs outd0 0
vau31 vs outu31 0
vad31 vs outd31 0

* Ladder taps behind 25 kOhm, test equipment
vt0 t0 0 0.55
vt1 t1 0 0.70
vt2 t2 0 0.85
vt3 t3 0 1.00
vt4 t4 0 1.15
rt0 t0 vtap0 25k
rt1 t1 vtap1 25k
rt2 t2 vtap2 25k
rt3 t3 vtap3 25k
rt4 t4 vtap4 25k

* Pumps at trim 16: up on, dn on, both off
ibu vdd ibu 50u
xu vdd lo lo vdd outu lo lo lo lo vdd lo lo lo lo ibu vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp
ibd vdd ibd 50u
xd lo vdd vdd lo outd lo lo lo lo vdd lo lo lo lo ibd vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp
ibo vdd0 ibo 50u
xo lo vdd lo vdd outo lo lo lo lo vdd lo lo lo lo ibo vtap0 vtap1 vtap2 vtap3 vtap4 vdd0 0 cp

* Pumps at trim 0 and trim 31
ibu0 vdd ibu0 50u
xu0 vdd lo lo vdd outu0 lo lo lo lo lo lo lo lo lo ibu0 vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp
ibd0 vdd ibd0 50u
xd0 lo vdd vdd lo outd0 lo lo lo lo lo lo lo lo lo ibd0 vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp
ibu31 vdd ibu31 50u
xu31 vdd lo lo vdd outu31 vdd vdd vdd vdd vdd lo lo lo lo ibu31 vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp
ibd31 vdd ibd31 50u
xd31 lo vdd vdd lo outd31 vdd vdd vdd vdd vdd lo lo lo lo ibd31 vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp

* Idle filter with force low, for the bypass switch's leakage
vaf vs outf 0
xlpf outf lo vdd 0 lpf

.control
set num_threads=1

* Sweep the output
echo "sweeping out from 0.3 to 1.4 V"
dc vout 0.3 1.4 0.05
let iup = -i(vau)
let idn = i(vad)
let mism = 200*(iup - idn)/(iup + idn)
let mismatch_max_pct = vecmax(abs(mism))
let icp = 0.5*(iup + idn)
let icp_span_pct = 100*(vecmax(icp) - vecmin(icp))/mean(icp)
let icp_mid = icp[4,18]
let icp_span_mid_pct = 100*(vecmax(icp_mid) - vecmin(icp_mid))/mean(icp_mid)
let leakage_max_na = vecmax(abs(i(vao)))*1e9 + vecmax(abs(i(vaf)))*1e9
let iup_ua_0p3 = iup[0]*1e6
let idn_ua_0p3 = idn[0]*1e6
let iup_ua_0p85 = iup[11]*1e6
let idn_ua_0p85 = idn[11]*1e6
let iup_ua_1p4 = iup[22]*1e6
let idn_ua_1p4 = idn[22]*1e6
print iup_ua_0p3 idn_ua_0p3 iup_ua_0p85 idn_ua_0p85 iup_ua_1p4 idn_ua_1p4
print mismatch_max_pct icp_span_pct icp_span_mid_pct leakage_max_na

* Leakage, trim ends and power at 0.85 V
op
let leakage_na = abs(i(vao))*1e9
let icp_trim0_up_ua = -i(vau0)*1e6
let icp_trim0_dn_ua = i(vad0)*1e6
let icp_trim31_up_ua = -i(vau31)*1e6
let icp_trim31_dn_ua = i(vad31)*1e6
let icp_trim0_ua = 0.5*(icp_trim0_up_ua + icp_trim0_dn_ua)
let icp_trim31_ua = 0.5*(icp_trim31_up_ua + icp_trim31_dn_ua)
let icp_trim16_ua = 0.5*(-i(vau) + i(vad))*1e6
let cp_power_uw = -i(vdd0)*@vdd[dc]*1e6 + 50*@vdd[dc]
let dump_offset_mv = (v(xo.dump) - v(outo))*1e3
let replica_offset_mv = (v(xo.rep) - v(outo))*1e3
print leakage_na icp_trim0_ua icp_trim16_ua icp_trim31_ua
print icp_trim0_up_ua icp_trim0_dn_ua icp_trim31_up_ua icp_trim31_dn_ua
print cp_power_uw dump_offset_mv replica_offset_mv
.endc
.end
