hesfuse noise bench: sense amplifier noise at its firing point, estimated from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* figures here are an estimate built from operating points taken out of one firing.

.param vcm = 0.1
.param vdiff = 1m
.param c_hold = 22f
.param t_track = 20n
.csparam supply = {vdd} c_hold = {c_hold} t_track = {t_track} t_stop = {t_track + 12n}

Vvdd VDD 0 {vdd}
Btemp temperature 0 V=temper

* one firing
* 1 mV across the inputs through 1 kohm. TRACK, RESET and DRAINRESET fall 0.7 ns apart
* with 0.2 ns edges, as hesfuse_ctrl drives them at tt.
Vfsl fire_sl_drv 0 {vcm + vdiff/2}
Vfslb fire_slb_drv 0 {vcm - vdiff/2}
Rfsl fire_sl_drv fire_sl 1k
Rfslb fire_slb_drv fire_slb 1k
Vftrack fire_track_drv 0 PWL(0 {vdd} {t_track} {vdd} {t_track + 0.2n} 0)
Vfreset fire_reset_drv 0 PWL(0 {vdd} {t_track + 0.7n} {vdd} {t_track + 0.9n} 0)
Vfdrain fire_drain_drv 0 PWL(0 {vdd} {t_track + 1.4n} {vdd} {t_track + 1.6n} 0)
Rftrack fire_track_drv fire_track 1k
Rfreset fire_reset_drv fire_reset 1k
Rfdrain fire_drain_drv fire_drain 1k
Xfire VDD 0 fire_track fire_reset fire_drain fire_sl fire_slb fire_dout hesfuse_sa
Cfdout fire_dout 0 20f

* the pair while it integrates
* Gates and drains are held by bench sources at their levels halfway through the
* integration, and the drain current difference is read as a voltage. We hold the drains
* rather than solve for the latch's metastable point, because until the latch outputs
* move the pair's current simply charges x and xb, and every noise current into them
* counts the same way. At the metastable point the gain would be set by the latch's
* loop gain at one instant.
Vamptrack amp_track 0 0
Vampreset amp_reset 0 0
Vampdrain amp_drain 0 0
Vampsl amp_sl 0 {vcm}
Xamp VDD 0 amp_track amp_reset amp_drain amp_sl amp_sl amp_dout hesfuse_sa
Campdout amp_dout 0 20f
Vampcm amp_cm 0 0.5
Vampin amp_in 0 dc 0 ac 1
Eamphold xamp.hold amp_cm amp_in 0 0.5
Eampholdb xamp.holdb amp_cm amp_in 0 -0.5
Vampx xamp.x 0 0.4
Vampxb xamp.xb 0 0.4
Hampp amp_out amp_mid Vampx 1k
Hampn amp_mid 0 Vampxb -1k

* the inputs while they track
Vtrackhigh track_high 0 {vdd}
Vtrackcm track_cm 0 {vcm}
Vtrackin track_in 0 dc 0 ac 1
Etracksl track_sl track_cm track_in 0 0.5
Etrackslb track_slb track_cm track_in 0 -0.5
Xtrack VDD 0 track_high track_high track_high track_sl track_slb track_dout hesfuse_sa
Ctrackdout track_dout 0 20f

* one series resistor on its own
Iresistor 0 resistor dc 1u ac 1
Xresistor resistor 0 0 sky130_fd_pr__res_high_po w=0.35 l=50

.control
set num_threads=1

* firing
* The integration ends as the latch outputs start to rise, when the latch PMOS begins to
* conduct. Once the tail fires, the held difference shrinks because the pair's gate
* capacitance joins the hold capacitor, so noise at the gates is divided by that share
* to refer it to SL and SLB.
tran 5p $&t_stop 0 5p
let half = supply/2
meas tran t_release when v(fire_drain)=$&half fall=1
meas tran t_set when v(xfire.set)=0.1 rise=1
meas tran t_clear when v(xfire.clear)=0.1 rise=1
let t_end = min(t_set, t_clear)
let t_int = t_end - t_release
let t_mid = t_release + t_int/2
let t_sample = t_track - 0.1n
let held = v(xfire.hold) - v(xfire.holdb)
let common = (v(xfire.hold) + v(xfire.holdb))/2
let drains = (v(xfire.x) + v(xfire.xb))/2
meas tran held_sampled find held at=$&t_sample
meas tran held_mid find held at=$&t_mid
meas tran gate_mid find common at=$&t_mid
meas tran drain_mid find drains at=$&t_mid
meas tran tail_mid find v(xfire.tail) at=$&t_mid
let gate_gain = held_mid/held_sampled
let bandwidth = 1/(2*t_int)
let t_int_ns = t_int*1e9
let bandwidth_mhz = bandwidth*1e-6
let tail_v = tail_mid
let kelvin = v(temperature)[0] + 273.15
let series_ohm = v(resistor)[0]/1u
echo "t_int_ns = $&t_int_ns"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "gate_gain = $&gate_gain"
echo "gate_v = $&gate_mid"
echo "drain_v = $&drain_mid"
echo "tail_v = $&tail_v"
alter vampcm dc = $&gate_mid
alter vampx dc = $&drain_mid
alter vampxb dc = $&drain_mid
setplot const
let gate_gain = tran1.gate_gain
let bandwidth = tran1.bandwidth
let kelvin = tran1.kelvin
let series_ohm = tran1.series_ohm

* pair noise over the integration bandwidth, 1 Hz up
noise v(amp_out) vampin dec 20 1 $&bandwidth
setplot const
let vn_gate = noise2.inoise_total
let vn_in = vn_gate/gate_gain

* sampled at isolation: every frequency, split by device
noise v(xtrack.hold, xtrack.holdb) vtrackin dec 10 1 100g 1
setplot const
let vn_hold = noise4.onoise_total
let series_a = noise4.onoise_total_r.xtrack.xseries.rbody^2 + noise4.onoise_total_r.xtrack.xseries.rhead^2
let series_b = noise4.onoise_total_r.xtrack.xseriesb.rbody^2 + noise4.onoise_total_r.xtrack.xseriesb.rhead^2
let vn_series = sqrt(series_a + series_b)

* the kit resistor at 1 kHz against 4kTR
noise v(resistor) iresistor lin 2 1k 2k
setplot const
let series_density = noise5.onoise_spectrum[0]
let series_thermal = sqrt(4*boltz*kelvin*series_ohm)
if series_density < 0.9*series_thermal
  echo "noise: the kit resistor is quieter than 4kTR, so .noise leaves the poly resistors out"
  quit
end
let vn_ktc = sqrt(2*boltz*kelvin/c_hold)
let vn_total = sqrt(vn_in^2 + vn_hold^2)

let vn_gate_uv = vn_gate*1e6
let vn_in_uv = vn_in*1e6
let vn_hold_uv = vn_hold*1e6
let vn_series_uv = vn_series*1e6
let vn_ktc_uv = vn_ktc*1e6
let vn_total_uv = vn_total*1e6
let series_kohm = series_ohm*1e-3
let series_density_nv = series_density*1e9
let series_thermal_nv = series_thermal*1e9
let trip_noise_ohm = vn_total/10u
echo "vn_gate_uv = $&vn_gate_uv"
echo "vn_in_uv = $&vn_in_uv"
echo "vn_hold_uv = $&vn_hold_uv"
echo "vn_series_uv = $&vn_series_uv"
echo "vn_ktc_uv = $&vn_ktc_uv"
echo "vn_total_uv = $&vn_total_uv"
echo "series_kohm = $&series_kohm"
echo "series_density_nv = $&series_density_nv"
echo "series_thermal_nv = $&series_thermal_nv"
echo "trip_noise_ohm = $&trip_noise_ohm"
.endc
.end
