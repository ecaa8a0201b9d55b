hesfuse trip bench: blown-fuse search of every bit on the read path
* Written by benches/make_trip.py; change that script, not this deck.

.include hesfuse_timing.inc
.include ../cells/hesfuse_array.spice
.include ../cells/hesfuse_colpair.spice

.param search_mrg = 0 search_din = 0 latch_start = 0
.param t_start = 5n
.csparam t_stop = {t_start + t_sae + 30n}

* supplies and bias reference
Vvdd VDD 0 {vdd}
Vfs FSOURCE 0 0
Vbsup vdd_bench 0 {vdd}
Iref ibias_gate 0 1u
XPref ibias_gate ibias_gate vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPout IBIAS ibias_gate vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* inputs through 1 kohm with 1 ns edges
Vrd rd_drv 0 PWL(0 0 {t_start} 0 {t_start+1n} {vdd})
Vse saenb_drv 0 PWL(0 {vdd} {t_start+t_sae} {vdd} {t_start+t_sae+1n} 0)
Vmrg mrg_drv 0 {search_mrg*vdd}
Vdin din_drv 0 {search_din*vdd}
Rrd rd_drv RD 1k
Rse saenb_drv SAENB 1k
Rmrg mrg_drv MRG 1k
Rdin din_drv DIN 1k

* read path, program drivers left out and PD held low
Xbias VDD 0 IBIAS BIASEN VBP BRDY hesfuse_bias
Xctrl VDD 0 RD 0 MRG DIN 0 0 0 SAENB 0 BRDY
+ BIASEN LDENB PRE RWL BYPT BYPC SAEB sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 hesfuse_ctrl
Xcp0 VDD 0 VBP LDENB PRE BYPT BYPC SAEB BL0 BLB0 BL1 BLB1 DOUT0 DOUT1 hesfuse_colpair
Xcp1 VDD 0 VBP LDENB PRE BYPT BYPC SAEB BL2 BLB2 BL3 BLB3 DOUT2 DOUT3 hesfuse_colpair
Xcp2 VDD 0 VBP LDENB PRE BYPT BYPC SAEB BL4 BLB4 BL5 BLB5 DOUT4 DOUT5 hesfuse_colpair
Xcp3 VDD 0 VBP LDENB PRE BYPT BYPC SAEB BL6 BLB6 BL7 BLB7 DOUT6 DOUT7 hesfuse_colpair
Xarr FSOURCE RWL 0 0
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hesfuse_array
Cvbp VBP 0 30f

* DOUT loads
Cdout0 DOUT0 0 20f
Cdout1 DOUT1 0 20f
Cdout2 DOUT2 0 20f
Cdout3 DOUT3 0 20f
Cdout4 DOUT4 0 20f
Cdout5 DOUT5 0 20f
Cdout6 DOUT6 0 20f
Cdout7 DOUT7 0 20f

* output latches start at the wrong answer, so a read that never fires fails
.ic v(xcp0.xsaA.q)={latch_start*vdd} v(xcp0.xsaA.qb)={(1-latch_start)*vdd}
.ic v(xcp0.xsaB.q)={latch_start*vdd} v(xcp0.xsaB.qb)={(1-latch_start)*vdd}
.ic v(xcp1.xsaA.q)={latch_start*vdd} v(xcp1.xsaA.qb)={(1-latch_start)*vdd}
.ic v(xcp1.xsaB.q)={latch_start*vdd} v(xcp1.xsaB.qb)={(1-latch_start)*vdd}
.ic v(xcp2.xsaA.q)={latch_start*vdd} v(xcp2.xsaA.qb)={(1-latch_start)*vdd}
.ic v(xcp2.xsaB.q)={latch_start*vdd} v(xcp2.xsaB.qb)={(1-latch_start)*vdd}
.ic v(xcp3.xsaA.q)={latch_start*vdd} v(xcp3.xsaA.qb)={(1-latch_start)*vdd}
.ic v(xcp3.xsaB.q)={latch_start*vdd} v(xcp3.xsaB.qb)={(1-latch_start)*vdd}

.control
set num_threads=1
set records = trip_records.txt
let reads = 7
let r_twin = 100
echo "hesfuse_trip_records 1" > $records
echo "reads $&reads" >> $records

* search normal_1
let pol = 1
alterparam search_mrg = 0
alterparam search_din = 1
alterparam latch_start = 0
reset
echo "search normal_1 1" >> $records
let low = vector(8)*0 + 20
let high = vector(8)*0 + 5000
set name = normal_1
let step = 0
while step < reads
  let point = sqrt(low*high)
  let ohm = point[0]
  alter @v.xarr.xt0.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xc0.xfuse.vstart[dc] = $&r_twin
  let ohm = point[1]
  alter @v.xarr.xt1.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xc1.xfuse.vstart[dc] = $&r_twin
  let ohm = point[2]
  alter @v.xarr.xt2.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xc2.xfuse.vstart[dc] = $&r_twin
  let ohm = point[3]
  alter @v.xarr.xt3.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xc3.xfuse.vstart[dc] = $&r_twin
  let ohm = point[4]
  alter @v.xarr.xt4.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xc4.xfuse.vstart[dc] = $&r_twin
  let ohm = point[5]
  alter @v.xarr.xt5.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xc5.xfuse.vstart[dc] = $&r_twin
  let ohm = point[6]
  alter @v.xarr.xt6.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xc6.xfuse.vstart[dc] = $&r_twin
  let ohm = point[7]
  alter @v.xarr.xt7.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xc7.xfuse.vstart[dc] = $&r_twin
  tran 1n $&t_stop
  let last = length(time) - 1
  let half = v(vdd)[last]/2
  let dout0 = v(dout0)[last]
  let dout1 = v(dout1)[last]
  let dout2 = v(dout2)[last]
  let dout3 = v(dout3)[last]
  let dout4 = v(dout4)[last]
  let dout5 = v(dout5)[last]
  let dout6 = v(dout6)[last]
  let dout7 = v(dout7)[last]
  set plotname = $curplot
  setplot const
  let dout = vector(8)
  let dout[0] = {$plotname}.dout0
  let dout[1] = {$plotname}.dout1
  let dout[2] = {$plotname}.dout2
  let dout[3] = {$plotname}.dout3
  let dout[4] = {$plotname}.dout4
  let dout[5] = {$plotname}.dout5
  let dout[6] = {$plotname}.dout6
  let dout[7] = {$plotname}.dout7
  let half = {$plotname}.half
  destroy $plotname
  let bit = 0
  while bit < 8
    let ohm = point[bit]
    let value = dout[bit]
    echo "read $name $&bit $&ohm $&value" >> $records
    let bit = bit + 1
  end
  * a right read moves the upper end down, a wrong one the lower end up
  let reads_one = pos(dout - half)
  let right = pol*reads_one + (1 - pol)*(1 - reads_one)
  let high = right*point + (1 - right)*high
  let low = right*low + (1 - right)*point
  let step = step + 1
end

* search normal_0
let pol = 0
alterparam search_mrg = 0
alterparam search_din = 0
alterparam latch_start = 1
reset
echo "search normal_0 0" >> $records
let low = vector(8)*0 + 20
let high = vector(8)*0 + 5000
set name = normal_0
let step = 0
while step < reads
  let point = sqrt(low*high)
  let ohm = point[0]
  alter @v.xarr.xc0.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xt0.xfuse.vstart[dc] = $&r_twin
  let ohm = point[1]
  alter @v.xarr.xc1.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xt1.xfuse.vstart[dc] = $&r_twin
  let ohm = point[2]
  alter @v.xarr.xc2.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xt2.xfuse.vstart[dc] = $&r_twin
  let ohm = point[3]
  alter @v.xarr.xc3.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xt3.xfuse.vstart[dc] = $&r_twin
  let ohm = point[4]
  alter @v.xarr.xc4.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xt4.xfuse.vstart[dc] = $&r_twin
  let ohm = point[5]
  alter @v.xarr.xc5.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xt5.xfuse.vstart[dc] = $&r_twin
  let ohm = point[6]
  alter @v.xarr.xc6.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xt6.xfuse.vstart[dc] = $&r_twin
  let ohm = point[7]
  alter @v.xarr.xc7.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xt7.xfuse.vstart[dc] = $&r_twin
  tran 1n $&t_stop
  let last = length(time) - 1
  let half = v(vdd)[last]/2
  let dout0 = v(dout0)[last]
  let dout1 = v(dout1)[last]
  let dout2 = v(dout2)[last]
  let dout3 = v(dout3)[last]
  let dout4 = v(dout4)[last]
  let dout5 = v(dout5)[last]
  let dout6 = v(dout6)[last]
  let dout7 = v(dout7)[last]
  set plotname = $curplot
  setplot const
  let dout = vector(8)
  let dout[0] = {$plotname}.dout0
  let dout[1] = {$plotname}.dout1
  let dout[2] = {$plotname}.dout2
  let dout[3] = {$plotname}.dout3
  let dout[4] = {$plotname}.dout4
  let dout[5] = {$plotname}.dout5
  let dout[6] = {$plotname}.dout6
  let dout[7] = {$plotname}.dout7
  let half = {$plotname}.half
  destroy $plotname
  let bit = 0
  while bit < 8
    let ohm = point[bit]
    let value = dout[bit]
    echo "read $name $&bit $&ohm $&value" >> $records
    let bit = bit + 1
  end
  * a right read moves the upper end down, a wrong one the lower end up
  let reads_one = pos(dout - half)
  let right = pol*reads_one + (1 - pol)*(1 - reads_one)
  let high = right*point + (1 - right)*high
  let low = right*low + (1 - right)*point
  let step = step + 1
end

* search margin_1
let pol = 1
alterparam search_mrg = 1
alterparam search_din = 1
alterparam latch_start = 0
reset
echo "search margin_1 1" >> $records
let low = vector(8)*0 + 2000
let high = vector(8)*0 + 40000
set name = margin_1
let step = 0
while step < reads
  let point = sqrt(low*high)
  let ohm = point[0]
  alter @v.xarr.xt0.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xc0.xfuse.vstart[dc] = $&r_twin
  let ohm = point[1]
  alter @v.xarr.xt1.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xc1.xfuse.vstart[dc] = $&r_twin
  let ohm = point[2]
  alter @v.xarr.xt2.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xc2.xfuse.vstart[dc] = $&r_twin
  let ohm = point[3]
  alter @v.xarr.xt3.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xc3.xfuse.vstart[dc] = $&r_twin
  let ohm = point[4]
  alter @v.xarr.xt4.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xc4.xfuse.vstart[dc] = $&r_twin
  let ohm = point[5]
  alter @v.xarr.xt5.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xc5.xfuse.vstart[dc] = $&r_twin
  let ohm = point[6]
  alter @v.xarr.xt6.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xc6.xfuse.vstart[dc] = $&r_twin
  let ohm = point[7]
  alter @v.xarr.xt7.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xc7.xfuse.vstart[dc] = $&r_twin
  tran 1n $&t_stop
  let last = length(time) - 1
  let half = v(vdd)[last]/2
  let dout0 = v(dout0)[last]
  let dout1 = v(dout1)[last]
  let dout2 = v(dout2)[last]
  let dout3 = v(dout3)[last]
  let dout4 = v(dout4)[last]
  let dout5 = v(dout5)[last]
  let dout6 = v(dout6)[last]
  let dout7 = v(dout7)[last]
  set plotname = $curplot
  setplot const
  let dout = vector(8)
  let dout[0] = {$plotname}.dout0
  let dout[1] = {$plotname}.dout1
  let dout[2] = {$plotname}.dout2
  let dout[3] = {$plotname}.dout3
  let dout[4] = {$plotname}.dout4
  let dout[5] = {$plotname}.dout5
  let dout[6] = {$plotname}.dout6
  let dout[7] = {$plotname}.dout7
  let half = {$plotname}.half
  destroy $plotname
  let bit = 0
  while bit < 8
    let ohm = point[bit]
    let value = dout[bit]
    echo "read $name $&bit $&ohm $&value" >> $records
    let bit = bit + 1
  end
  * a right read moves the upper end down, a wrong one the lower end up
  let reads_one = pos(dout - half)
  let right = pol*reads_one + (1 - pol)*(1 - reads_one)
  let high = right*point + (1 - right)*high
  let low = right*low + (1 - right)*point
  let step = step + 1
end

* search margin_0
let pol = 0
alterparam search_mrg = 1
alterparam search_din = 0
alterparam latch_start = 1
reset
echo "search margin_0 0" >> $records
let low = vector(8)*0 + 2000
let high = vector(8)*0 + 40000
set name = margin_0
let step = 0
while step < reads
  let point = sqrt(low*high)
  let ohm = point[0]
  alter @v.xarr.xc0.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xt0.xfuse.vstart[dc] = $&r_twin
  let ohm = point[1]
  alter @v.xarr.xc1.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xt1.xfuse.vstart[dc] = $&r_twin
  let ohm = point[2]
  alter @v.xarr.xc2.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xt2.xfuse.vstart[dc] = $&r_twin
  let ohm = point[3]
  alter @v.xarr.xc3.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xt3.xfuse.vstart[dc] = $&r_twin
  let ohm = point[4]
  alter @v.xarr.xc4.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xt4.xfuse.vstart[dc] = $&r_twin
  let ohm = point[5]
  alter @v.xarr.xc5.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xt5.xfuse.vstart[dc] = $&r_twin
  let ohm = point[6]
  alter @v.xarr.xc6.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xt6.xfuse.vstart[dc] = $&r_twin
  let ohm = point[7]
  alter @v.xarr.xc7.xfuse.vstart[dc] = $&ohm
  alter @v.xarr.xt7.xfuse.vstart[dc] = $&r_twin
  tran 1n $&t_stop
  let last = length(time) - 1
  let half = v(vdd)[last]/2
  let dout0 = v(dout0)[last]
  let dout1 = v(dout1)[last]
  let dout2 = v(dout2)[last]
  let dout3 = v(dout3)[last]
  let dout4 = v(dout4)[last]
  let dout5 = v(dout5)[last]
  let dout6 = v(dout6)[last]
  let dout7 = v(dout7)[last]
  set plotname = $curplot
  setplot const
  let dout = vector(8)
  let dout[0] = {$plotname}.dout0
  let dout[1] = {$plotname}.dout1
  let dout[2] = {$plotname}.dout2
  let dout[3] = {$plotname}.dout3
  let dout[4] = {$plotname}.dout4
  let dout[5] = {$plotname}.dout5
  let dout[6] = {$plotname}.dout6
  let dout[7] = {$plotname}.dout7
  let half = {$plotname}.half
  destroy $plotname
  let bit = 0
  while bit < 8
    let ohm = point[bit]
    let value = dout[bit]
    echo "read $name $&bit $&ohm $&value" >> $records
    let bit = bit + 1
  end
  * a right read moves the upper end down, a wrong one the lower end up
  let reads_one = pos(dout - half)
  let right = pol*reads_one + (1 - pol)*(1 - reads_one)
  let high = right*point + (1 - right)*high
  let low = right*low + (1 - right)*point
  let step = step + 1
end
echo "end" >> $records
.endc
.end
