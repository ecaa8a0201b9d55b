hesfuse trip bench: blown-fuse search of every bit on the read path
* Written by benches/make_trip.py; change that script, not this deck.

.include hesfuse_readpath.inc

* KLU and device bypass take a quarter off each read with the same decisions
.option klu bypass=1
* With gmin at 1e-12 S an operating point in margin mode came out with every control
* node near mid-rail and 170 mA from VDD (one sample at sf); 1e-11 S gives the idle state.
* Two other sf samples needed the read again without bypass.
.option gmin=1e-11
.param t_start = 5n
* DOUT is taken once every bit has decided, at the latest as RD falls: near its trip an
* amplifier at ss takes some 30 ns to decide
.param t_stop = {t_start + t_rd}
.csparam t_stop = {t_stop} supply = {vdd}

Vvdd VDD 0 {vdd}

* inputs with 1 ns edges, MRG and DIN altered between searches
Vrd rd_drv 0 PWL(0 0 {t_start} 0 {t_start+1n} {vdd})
Vse saenb_drv 0 PWL(0 {vdd} {t_start+t_sae} {vdd} {t_start+t_sae+1n} 0)
Vmrg mrg_drv 0 0
Vdin din_drv 0 0

* A read stops once every amplifier has decided and DOUT has followed: a decided
* StrongARM and its SR latch hold until SAENb rises, after RD has fallen. The stop
* must not land on the read's last point, or the next read halts at its first.
Bdone done 0 V = ((time < t_stop - 1n) && (abs(v(xcp0.xsaa_set) - v(xcp0.xsaa_clear)) > 0.5*v(vdd)) && (abs(v(dout0) - 0.5*v(vdd)) > 0.4*v(vdd)) && ((v(xcp0.xsaa_set) - v(xcp0.xsaa_clear))*(v(dout0) - 0.5*v(vdd)) > 0) &&
+ (abs(v(xcp0.xsab_set) - v(xcp0.xsab_clear)) > 0.5*v(vdd)) && (abs(v(dout1) - 0.5*v(vdd)) > 0.4*v(vdd)) && ((v(xcp0.xsab_set) - v(xcp0.xsab_clear))*(v(dout1) - 0.5*v(vdd)) > 0) &&
+ (abs(v(xcp1.xsaa_set) - v(xcp1.xsaa_clear)) > 0.5*v(vdd)) && (abs(v(dout2) - 0.5*v(vdd)) > 0.4*v(vdd)) && ((v(xcp1.xsaa_set) - v(xcp1.xsaa_clear))*(v(dout2) - 0.5*v(vdd)) > 0) &&
+ (abs(v(xcp1.xsab_set) - v(xcp1.xsab_clear)) > 0.5*v(vdd)) && (abs(v(dout3) - 0.5*v(vdd)) > 0.4*v(vdd)) && ((v(xcp1.xsab_set) - v(xcp1.xsab_clear))*(v(dout3) - 0.5*v(vdd)) > 0) &&
+ (abs(v(xcp2.xsaa_set) - v(xcp2.xsaa_clear)) > 0.5*v(vdd)) && (abs(v(dout4) - 0.5*v(vdd)) > 0.4*v(vdd)) && ((v(xcp2.xsaa_set) - v(xcp2.xsaa_clear))*(v(dout4) - 0.5*v(vdd)) > 0) &&
+ (abs(v(xcp2.xsab_set) - v(xcp2.xsab_clear)) > 0.5*v(vdd)) && (abs(v(dout5) - 0.5*v(vdd)) > 0.4*v(vdd)) && ((v(xcp2.xsab_set) - v(xcp2.xsab_clear))*(v(dout5) - 0.5*v(vdd)) > 0) &&
+ (abs(v(xcp3.xsaa_set) - v(xcp3.xsaa_clear)) > 0.5*v(vdd)) && (abs(v(dout6) - 0.5*v(vdd)) > 0.4*v(vdd)) && ((v(xcp3.xsaa_set) - v(xcp3.xsaa_clear))*(v(dout6) - 0.5*v(vdd)) > 0) &&
+ (abs(v(xcp3.xsab_set) - v(xcp3.xsab_clear)) > 0.5*v(vdd)) && (abs(v(dout7) - 0.5*v(vdd)) > 0.4*v(vdd)) && ((v(xcp3.xsab_set) - v(xcp3.xsab_clear))*(v(dout7) - 0.5*v(vdd)) > 0)) ? 1 : 0

* output latches start at DOUT = 0
.ic v(xcp0.xsaa_q)=0 v(xcp0.xsaa_qb)={vdd}
.ic v(xcp0.xsab_q)=0 v(xcp0.xsab_qb)={vdd}
.ic v(xcp1.xsaa_q)=0 v(xcp1.xsaa_qb)={vdd}
.ic v(xcp1.xsab_q)=0 v(xcp1.xsab_qb)={vdd}
.ic v(xcp2.xsaa_q)=0 v(xcp2.xsaa_qb)={vdd}
.ic v(xcp2.xsab_q)=0 v(xcp2.xsab_qb)={vdd}
.ic v(xcp3.xsaa_q)=0 v(xcp3.xsaa_qb)={vdd}
.ic v(xcp3.xsab_q)=0 v(xcp3.xsab_qb)={vdd}

.control
set num_threads=1
set records = trip_records.txt
stop when v(done) > 0.5
let r_twin = 100
echo "hesfuse_trip_records 5" > $records

* balanced read
let ohm = r_twin
alter @v.xarr.xt0.xfuse.vstart[dc] = $&ohm
let ohm = r_twin
alter @v.xarr.xc0.xfuse.vstart[dc] = $&ohm
let ohm = r_twin
alter @v.xarr.xt1.xfuse.vstart[dc] = $&ohm
let ohm = r_twin
alter @v.xarr.xc1.xfuse.vstart[dc] = $&ohm
let ohm = r_twin
alter @v.xarr.xt2.xfuse.vstart[dc] = $&ohm
let ohm = r_twin
alter @v.xarr.xc2.xfuse.vstart[dc] = $&ohm
let ohm = r_twin
alter @v.xarr.xt3.xfuse.vstart[dc] = $&ohm
let ohm = r_twin
alter @v.xarr.xc3.xfuse.vstart[dc] = $&ohm
let ohm = r_twin
alter @v.xarr.xt4.xfuse.vstart[dc] = $&ohm
let ohm = r_twin
alter @v.xarr.xc4.xfuse.vstart[dc] = $&ohm
let ohm = r_twin
alter @v.xarr.xt5.xfuse.vstart[dc] = $&ohm
let ohm = r_twin
alter @v.xarr.xc5.xfuse.vstart[dc] = $&ohm
let ohm = r_twin
alter @v.xarr.xt6.xfuse.vstart[dc] = $&ohm
let ohm = r_twin
alter @v.xarr.xc6.xfuse.vstart[dc] = $&ohm
let ohm = r_twin
alter @v.xarr.xt7.xfuse.vstart[dc] = $&ohm
let ohm = r_twin
alter @v.xarr.xc7.xfuse.vstart[dc] = $&ohm
tran 1n $&t_stop 0 4n
let busy = pos(0.9*v(vdd)[0] - min(v(vbp)[0], v(satrack)[0]))
if busy > 0
  set plotname = $curplot
  destroy $plotname
  option bypass=0
  tran 1n $&t_stop 0 4n
  option bypass=1
  let busy = pos(0.9*v(vdd)[0] - min(v(vbp)[0], v(satrack)[0]))
end
let last = length(time) - 1
let half = v(vdd)[last]/2
* every latch must have started at DOUT = 0
let started = 0
let started = max(started, v(dout0)[0])
let started = max(started, v(dout1)[0])
let started = max(started, v(dout2)[0])
let started = max(started, v(dout3)[0])
let started = max(started, v(dout4)[0])
let started = max(started, v(dout5)[0])
let started = max(started, v(dout6)[0])
let started = max(started, v(dout7)[0])
if started < half
  echo "start 0" >> $records
else
  echo "start unset" >> $records
end
let dout0 = v(dout0)[last]
let dout1 = v(dout1)[last]
let dout2 = v(dout2)[last]
let dout3 = v(dout3)[last]
let dout4 = v(dout4)[last]
let dout5 = v(dout5)[last]
let dout6 = v(dout6)[last]
let dout7 = v(dout7)[last]
echo "balance 0 $&dout0" >> $records
echo "balance 1 $&dout1" >> $records
echo "balance 2 $&dout2" >> $records
echo "balance 3 $&dout3" >> $records
echo "balance 4 $&dout4" >> $records
echo "balance 5 $&dout5" >> $records
echo "balance 6 $&dout6" >> $records
echo "balance 7 $&dout7" >> $records
let pol = vector(8)
let pol[0] = 1 - pos(dout0 - half)
let pol[1] = 1 - pos(dout1 - half)
let pol[2] = 1 - pos(dout2 - half)
let pol[3] = 1 - pos(dout3 - half)
let pol[4] = 1 - pos(dout4 - half)
let pol[5] = 1 - pos(dout5 - half)
let pol[6] = 1 - pos(dout6 - half)
let pol[7] = 1 - pos(dout7 - half)
set plotname = $curplot
setplot const
let pol = {$plotname}.pol
let not_idle = {$plotname}.busy
destroy $plotname

* normal search, each bit on the polarity that trips above the twin
echo "search normal 6 112 2500" >> $records
let low = vector(8)*0 + 112
let high = vector(8)*0 + 2500
let step = 0
while step < 6
  let point = sqrt(low*high)
  let ohm = pol[0]*point[0] + (1 - pol[0])*r_twin
  alter @v.xarr.xt0.xfuse.vstart[dc] = $&ohm
  let ohm = (1 - pol[0])*point[0] + pol[0]*r_twin
  alter @v.xarr.xc0.xfuse.vstart[dc] = $&ohm
  let ohm = pol[1]*point[1] + (1 - pol[1])*r_twin
  alter @v.xarr.xt1.xfuse.vstart[dc] = $&ohm
  let ohm = (1 - pol[1])*point[1] + pol[1]*r_twin
  alter @v.xarr.xc1.xfuse.vstart[dc] = $&ohm
  let ohm = pol[2]*point[2] + (1 - pol[2])*r_twin
  alter @v.xarr.xt2.xfuse.vstart[dc] = $&ohm
  let ohm = (1 - pol[2])*point[2] + pol[2]*r_twin
  alter @v.xarr.xc2.xfuse.vstart[dc] = $&ohm
  let ohm = pol[3]*point[3] + (1 - pol[3])*r_twin
  alter @v.xarr.xt3.xfuse.vstart[dc] = $&ohm
  let ohm = (1 - pol[3])*point[3] + pol[3]*r_twin
  alter @v.xarr.xc3.xfuse.vstart[dc] = $&ohm
  let ohm = pol[4]*point[4] + (1 - pol[4])*r_twin
  alter @v.xarr.xt4.xfuse.vstart[dc] = $&ohm
  let ohm = (1 - pol[4])*point[4] + pol[4]*r_twin
  alter @v.xarr.xc4.xfuse.vstart[dc] = $&ohm
  let ohm = pol[5]*point[5] + (1 - pol[5])*r_twin
  alter @v.xarr.xt5.xfuse.vstart[dc] = $&ohm
  let ohm = (1 - pol[5])*point[5] + pol[5]*r_twin
  alter @v.xarr.xc5.xfuse.vstart[dc] = $&ohm
  let ohm = pol[6]*point[6] + (1 - pol[6])*r_twin
  alter @v.xarr.xt6.xfuse.vstart[dc] = $&ohm
  let ohm = (1 - pol[6])*point[6] + pol[6]*r_twin
  alter @v.xarr.xc6.xfuse.vstart[dc] = $&ohm
  let ohm = pol[7]*point[7] + (1 - pol[7])*r_twin
  alter @v.xarr.xt7.xfuse.vstart[dc] = $&ohm
  let ohm = (1 - pol[7])*point[7] + pol[7]*r_twin
  alter @v.xarr.xc7.xfuse.vstart[dc] = $&ohm
  tran 1n $&t_stop 0 4n
  let busy = pos(0.9*v(vdd)[0] - min(v(vbp)[0], v(satrack)[0]))
  if busy > 0
    set plotname = $curplot
    destroy $plotname
    option bypass=0
    tran 1n $&t_stop 0 4n
    option bypass=1
    let busy = pos(0.9*v(vdd)[0] - min(v(vbp)[0], v(satrack)[0]))
  end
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
  let decided0 = abs(v(xcp0.xsaa_set)[last] - v(xcp0.xsaa_clear)[last])
  let decided1 = abs(v(xcp0.xsab_set)[last] - v(xcp0.xsab_clear)[last])
  let decided2 = abs(v(xcp1.xsaa_set)[last] - v(xcp1.xsaa_clear)[last])
  let decided3 = abs(v(xcp1.xsab_set)[last] - v(xcp1.xsab_clear)[last])
  let decided4 = abs(v(xcp2.xsaa_set)[last] - v(xcp2.xsaa_clear)[last])
  let decided5 = abs(v(xcp2.xsab_set)[last] - v(xcp2.xsab_clear)[last])
  let decided6 = abs(v(xcp3.xsaa_set)[last] - v(xcp3.xsaa_clear)[last])
  let decided7 = abs(v(xcp3.xsab_set)[last] - v(xcp3.xsab_clear)[last])
  set plotname = $curplot
  setplot const
  let dout = vector(8)
  let decided = vector(8)
  let dout[0] = {$plotname}.dout0
  let dout[1] = {$plotname}.dout1
  let dout[2] = {$plotname}.dout2
  let dout[3] = {$plotname}.dout3
  let dout[4] = {$plotname}.dout4
  let dout[5] = {$plotname}.dout5
  let dout[6] = {$plotname}.dout6
  let dout[7] = {$plotname}.dout7
  let decided[0] = {$plotname}.decided0
  let decided[1] = {$plotname}.decided1
  let decided[2] = {$plotname}.decided2
  let decided[3] = {$plotname}.decided3
  let decided[4] = {$plotname}.decided4
  let decided[5] = {$plotname}.decided5
  let decided[6] = {$plotname}.decided6
  let decided[7] = {$plotname}.decided7
  let half = {$plotname}.half
  let not_idle = not_idle + {$plotname}.busy
  destroy $plotname
  let bit = 0
  while bit < 8
    let ohm = point[bit]
    let value = dout[bit]
    let side = pol[bit]
    let split = decided[bit]
    echo "read normal $&bit $&side $&ohm $&value $&split" >> $records
    let bit = bit + 1
  end
  * a right read moves the upper end down, a wrong one the lower end up
  let reads_one = pos(dout - half)
  let right = (pol*reads_one + (1 - pol)*(1 - reads_one))*pos(decided - half)
  let high = right*point + (1 - right)*high
  let low = right*low + (1 - right)*point
  let step = step + 1
end

* margin search, DIN = 1
let pol = vector(8)*0 + 1
let level = supply
alter vmrg dc = $&level
let level = 1*supply
alter vdin dc = $&level
echo "search margin_1 5 5500 17500" >> $records
let low = vector(8)*0 + 5500
let high = vector(8)*0 + 17500
let step = 0
while step < 5
  let point = sqrt(low*high)
  let ohm = point[0]
  alter @v.xarr.xt0.xfuse.vstart[dc] = $&ohm
  let ohm = r_twin
  alter @v.xarr.xc0.xfuse.vstart[dc] = $&ohm
  let ohm = point[1]
  alter @v.xarr.xt1.xfuse.vstart[dc] = $&ohm
  let ohm = r_twin
  alter @v.xarr.xc1.xfuse.vstart[dc] = $&ohm
  let ohm = point[2]
  alter @v.xarr.xt2.xfuse.vstart[dc] = $&ohm
  let ohm = r_twin
  alter @v.xarr.xc2.xfuse.vstart[dc] = $&ohm
  let ohm = point[3]
  alter @v.xarr.xt3.xfuse.vstart[dc] = $&ohm
  let ohm = r_twin
  alter @v.xarr.xc3.xfuse.vstart[dc] = $&ohm
  let ohm = point[4]
  alter @v.xarr.xt4.xfuse.vstart[dc] = $&ohm
  let ohm = r_twin
  alter @v.xarr.xc4.xfuse.vstart[dc] = $&ohm
  let ohm = point[5]
  alter @v.xarr.xt5.xfuse.vstart[dc] = $&ohm
  let ohm = r_twin
  alter @v.xarr.xc5.xfuse.vstart[dc] = $&ohm
  let ohm = point[6]
  alter @v.xarr.xt6.xfuse.vstart[dc] = $&ohm
  let ohm = r_twin
  alter @v.xarr.xc6.xfuse.vstart[dc] = $&ohm
  let ohm = point[7]
  alter @v.xarr.xt7.xfuse.vstart[dc] = $&ohm
  let ohm = r_twin
  alter @v.xarr.xc7.xfuse.vstart[dc] = $&ohm
  tran 1n $&t_stop 0 4n
  let busy = pos(0.9*v(vdd)[0] - min(v(vbp)[0], v(satrack)[0]))
  if busy > 0
    set plotname = $curplot
    destroy $plotname
    option bypass=0
    tran 1n $&t_stop 0 4n
    option bypass=1
    let busy = pos(0.9*v(vdd)[0] - min(v(vbp)[0], v(satrack)[0]))
  end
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
  let decided0 = abs(v(xcp0.xsaa_set)[last] - v(xcp0.xsaa_clear)[last])
  let decided1 = abs(v(xcp0.xsab_set)[last] - v(xcp0.xsab_clear)[last])
  let decided2 = abs(v(xcp1.xsaa_set)[last] - v(xcp1.xsaa_clear)[last])
  let decided3 = abs(v(xcp1.xsab_set)[last] - v(xcp1.xsab_clear)[last])
  let decided4 = abs(v(xcp2.xsaa_set)[last] - v(xcp2.xsaa_clear)[last])
  let decided5 = abs(v(xcp2.xsab_set)[last] - v(xcp2.xsab_clear)[last])
  let decided6 = abs(v(xcp3.xsaa_set)[last] - v(xcp3.xsaa_clear)[last])
  let decided7 = abs(v(xcp3.xsab_set)[last] - v(xcp3.xsab_clear)[last])
  set plotname = $curplot
  setplot const
  let dout = vector(8)
  let decided = vector(8)
  let dout[0] = {$plotname}.dout0
  let dout[1] = {$plotname}.dout1
  let dout[2] = {$plotname}.dout2
  let dout[3] = {$plotname}.dout3
  let dout[4] = {$plotname}.dout4
  let dout[5] = {$plotname}.dout5
  let dout[6] = {$plotname}.dout6
  let dout[7] = {$plotname}.dout7
  let decided[0] = {$plotname}.decided0
  let decided[1] = {$plotname}.decided1
  let decided[2] = {$plotname}.decided2
  let decided[3] = {$plotname}.decided3
  let decided[4] = {$plotname}.decided4
  let decided[5] = {$plotname}.decided5
  let decided[6] = {$plotname}.decided6
  let decided[7] = {$plotname}.decided7
  let half = {$plotname}.half
  let not_idle = not_idle + {$plotname}.busy
  destroy $plotname
  let bit = 0
  while bit < 8
    let ohm = point[bit]
    let value = dout[bit]
    let side = pol[bit]
    let split = decided[bit]
    echo "read margin_1 $&bit $&side $&ohm $&value $&split" >> $records
    let bit = bit + 1
  end
  * a right read moves the upper end down, a wrong one the lower end up
  let reads_one = pos(dout - half)
  let right = (pol*reads_one + (1 - pol)*(1 - reads_one))*pos(decided - half)
  let high = right*point + (1 - right)*high
  let low = right*low + (1 - right)*point
  let step = step + 1
end

* margin search, DIN = 0
let pol = vector(8)*0 + 0
let level = supply
alter vmrg dc = $&level
let level = 0*supply
alter vdin dc = $&level
echo "search margin_0 5 5500 17500" >> $records
let low = vector(8)*0 + 5500
let high = vector(8)*0 + 17500
let step = 0
while step < 5
  let point = sqrt(low*high)
  let ohm = r_twin
  alter @v.xarr.xt0.xfuse.vstart[dc] = $&ohm
  let ohm = point[0]
  alter @v.xarr.xc0.xfuse.vstart[dc] = $&ohm
  let ohm = r_twin
  alter @v.xarr.xt1.xfuse.vstart[dc] = $&ohm
  let ohm = point[1]
  alter @v.xarr.xc1.xfuse.vstart[dc] = $&ohm
  let ohm = r_twin
  alter @v.xarr.xt2.xfuse.vstart[dc] = $&ohm
  let ohm = point[2]
  alter @v.xarr.xc2.xfuse.vstart[dc] = $&ohm
  let ohm = r_twin
  alter @v.xarr.xt3.xfuse.vstart[dc] = $&ohm
  let ohm = point[3]
  alter @v.xarr.xc3.xfuse.vstart[dc] = $&ohm
  let ohm = r_twin
  alter @v.xarr.xt4.xfuse.vstart[dc] = $&ohm
  let ohm = point[4]
  alter @v.xarr.xc4.xfuse.vstart[dc] = $&ohm
  let ohm = r_twin
  alter @v.xarr.xt5.xfuse.vstart[dc] = $&ohm
  let ohm = point[5]
  alter @v.xarr.xc5.xfuse.vstart[dc] = $&ohm
  let ohm = r_twin
  alter @v.xarr.xt6.xfuse.vstart[dc] = $&ohm
  let ohm = point[6]
  alter @v.xarr.xc6.xfuse.vstart[dc] = $&ohm
  let ohm = r_twin
  alter @v.xarr.xt7.xfuse.vstart[dc] = $&ohm
  let ohm = point[7]
  alter @v.xarr.xc7.xfuse.vstart[dc] = $&ohm
  tran 1n $&t_stop 0 4n
  let busy = pos(0.9*v(vdd)[0] - min(v(vbp)[0], v(satrack)[0]))
  if busy > 0
    set plotname = $curplot
    destroy $plotname
    option bypass=0
    tran 1n $&t_stop 0 4n
    option bypass=1
    let busy = pos(0.9*v(vdd)[0] - min(v(vbp)[0], v(satrack)[0]))
  end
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
  let decided0 = abs(v(xcp0.xsaa_set)[last] - v(xcp0.xsaa_clear)[last])
  let decided1 = abs(v(xcp0.xsab_set)[last] - v(xcp0.xsab_clear)[last])
  let decided2 = abs(v(xcp1.xsaa_set)[last] - v(xcp1.xsaa_clear)[last])
  let decided3 = abs(v(xcp1.xsab_set)[last] - v(xcp1.xsab_clear)[last])
  let decided4 = abs(v(xcp2.xsaa_set)[last] - v(xcp2.xsaa_clear)[last])
  let decided5 = abs(v(xcp2.xsab_set)[last] - v(xcp2.xsab_clear)[last])
  let decided6 = abs(v(xcp3.xsaa_set)[last] - v(xcp3.xsaa_clear)[last])
  let decided7 = abs(v(xcp3.xsab_set)[last] - v(xcp3.xsab_clear)[last])
  set plotname = $curplot
  setplot const
  let dout = vector(8)
  let decided = vector(8)
  let dout[0] = {$plotname}.dout0
  let dout[1] = {$plotname}.dout1
  let dout[2] = {$plotname}.dout2
  let dout[3] = {$plotname}.dout3
  let dout[4] = {$plotname}.dout4
  let dout[5] = {$plotname}.dout5
  let dout[6] = {$plotname}.dout6
  let dout[7] = {$plotname}.dout7
  let decided[0] = {$plotname}.decided0
  let decided[1] = {$plotname}.decided1
  let decided[2] = {$plotname}.decided2
  let decided[3] = {$plotname}.decided3
  let decided[4] = {$plotname}.decided4
  let decided[5] = {$plotname}.decided5
  let decided[6] = {$plotname}.decided6
  let decided[7] = {$plotname}.decided7
  let half = {$plotname}.half
  let not_idle = not_idle + {$plotname}.busy
  destroy $plotname
  let bit = 0
  while bit < 8
    let ohm = point[bit]
    let value = dout[bit]
    let side = pol[bit]
    let split = decided[bit]
    echo "read margin_0 $&bit $&side $&ohm $&value $&split" >> $records
    let bit = bit + 1
  end
  * a right read moves the upper end down, a wrong one the lower end up
  let reads_one = pos(dout - half)
  let right = (pol*reads_one + (1 - pol)*(1 - reads_one))*pos(decided - half)
  let high = right*point + (1 - right)*high
  let low = right*low + (1 - right)*point
  let step = step + 1
end

* reads that started from an operating point other than the idle state
echo "idle $&not_idle" >> $records
echo "end" >> $records
.endc
.end
