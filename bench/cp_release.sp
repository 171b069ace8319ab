Pump current after force falls
*cells: bias cp

* Gear, because trap rings on the held output's current by 0.5% from step to step
.options method=gear

* Supply and controls, force falls at 2 us
vdd vdd 0 {vdd}
vlo lo 0 0
vforce force 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0)
vout vs 0 0.85

* One bias cell a pump, its spare outputs on bench loads
.subckt source ibias_cp vtap0 vtap1 vtap2 vtap3 vtap4 vdd
xbias vdd ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp
+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd 0 bias
rload_vco ibias_vco 0 10k
rload_div ibias_div 0 10k
rload_ck ibias_ck 0 10k
rload_ck90 ibias_ck90 0 10k
rload_fb ibias_fb 0 10k
rload_dmy ibias_dmy 0 10k
.ends source

* Up and down legs alone at trims 16 and 31, tap code 2 so the follower holds 0.85 V
vau16 vs outu16 0
xsu16 ibu16 tu16_0 tu16_1 tu16_2 tu16_3 tu16_4 vdd source
xu16 vdd lo lo vdd outu16 lo lo lo lo vdd force lo vdd lo ibu16 tu16_0 tu16_1 tu16_2 tu16_3 tu16_4 vdd 0 cp
vad16 vs outd16 0
xsd16 ibd16 td16_0 td16_1 td16_2 td16_3 td16_4 vdd source
xd16 lo vdd vdd lo outd16 lo lo lo lo vdd force lo vdd lo ibd16 td16_0 td16_1 td16_2 td16_3 td16_4 vdd 0 cp
vau31 vs outu31 0
xsu31 ibu31 tu31_0 tu31_1 tu31_2 tu31_3 tu31_4 vdd source
xu31 vdd lo lo vdd outu31 vdd vdd vdd vdd vdd force lo vdd lo ibu31 tu31_0 tu31_1 tu31_2 tu31_3 tu31_4 vdd 0 cp
vad31 vs outd31 0
xsd31 ibd31 td31_0 td31_1 td31_2 td31_3 td31_4 vdd source
xd31 lo vdd vdd lo outd31 vdd vdd vdd vdd vdd force lo vdd lo ibd31 td31_0 td31_1 td31_2 td31_3 td31_4 vdd 0 cp

.control
set num_threads=1

echo "cp_release: transient, force falls at 2 us"
tran 2n 8u 0 2n

* Up current out of the pump counted positive, as is the down current into it
let icp_up16 = -i(vau16)
let icp_dn16 = i(vad16)
let icp_up31 = -i(vau31)
let icp_dn31 = i(vad31)

* Find when each current last leaves 1% of its final value, read over the last 0.2 us
set names = ( up16 dn16 up31 dn31 )
let count = 4
let settle = vector(count)*0 + 99
let index = vector(length(time))
let late = time ge 7.8u
let after = time gt 2u
let w = 0
while w < count
  let k = w + 1
  set name = $names[$&k]
  let current = icp_$name
  let final = mean(current*late)/mean(late)
  let bad = after*(abs(current - final) gt 0.01*abs(final))
  let last = vecmax(bad*index)
  let settle[w] = (time[last] - 2u)*1e6
  let s = settle[w]
  let f = final*1e6
  echo "cp_release: $name final_ua $&f, within_1pct_us $&s"
  let w = w + 1
end

* Read when the bypass opens
let open = vecmin(after*(v(xu16.bypass) lt 0.5*@vdd[dc])*time + (1 - after*(v(xu16.bypass) lt 0.5*@vdd[dc]))*1)
let bypass_open_us = (open - 2u)*1e6
let release_1pct_us = vecmax(settle)
print release_1pct_us bypass_open_us
.endc
.end
