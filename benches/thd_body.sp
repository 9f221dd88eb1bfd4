* thd deck body: tone at f0/10 of the gain-4 f0, 1 ua peak differential, on top of
* input_offset per side (dc) and with vcm pulled vcm_drop below its own value
.include spice/denbi.sp
.include benches/fixture.sp
.include benches/codes.sp
xdut inp inn lpp lpn bpp bpn hpp hpn b0 b1 b2 iref vdd 0 denbi
.include benches/start.sp
.param code=3

iinp half inp dc {input_offset} ac 0.5u sin({input_offset} 0.5u 50k)
iinn half inn dc {-input_offset} ac 0.5u 180 sin({-input_offset} -0.5u 50k)
ivcm xdut.xcore.vcm 0 dc 0

* the control section reads the two settings from these sources
vsetting_offset setting_offset 0 {input_offset}
vsetting_drop setting_drop 0 {vcm_drop}

.control
* the starting guesses follow the corner's temperature
alterparam temp_c=$temp
reset
set wr_vecnames
set wr_singlescale

* vcm pull from the divider's resistance, seen with a 10 na step; plots change with each
* analysis, so values that later steps need are kept as control variables
op
let offset = v(setting_offset)
let offset_n = -offset
let drop = v(setting_drop)
let vcm_free = v(xdut.xcore.vcm)
set offset = $&offset
set offset_n = $&offset_n
set drop = $&drop
set vcm_free = $&vcm_free
alter ivcm dc = 10n
op
let divider_ohm = ($vcm_free - v(xdut.xcore.vcm))/10n
let vcm_pull = $drop/divider_ohm
set vcm_pull = $&vcm_pull
alter ivcm dc = $vcm_pull

* f0 at this corner: lp phase 90 degrees behind its value at f0/100
ac dec 40 100 100meg
let lp = i(vslpp) - i(vslpn)
let phase = 180/pi*cph(lp)
meas ac phase_low find phase at=1e3
let target = phase_low - 90
meas ac f0_rough when phase=target
let f_low = f0_rough/100
meas ac phase_f0 find phase at=$&f_low
let target = phase_f0 - 90
meas ac f0_hz when phase=target
let tone_hz = f0_hz/10

* five periods to settle, five to measure
let period = 1/tone_hz
let thd_from_s = 5*period
let thd_to_s = 10*period
let run_to_s = 10.2*period
let step = period/400
print tone_hz thd_from_s thd_to_s
set tone = $&tone_hz
set from = $&thd_from_s
set to = $&thd_to_s
set step = $&step
set run_to = $&run_to_s
alter @iinp[sin] = [ $offset 0.5u $tone ]
alter @iinn[sin] = [ $offset_n -0.5u $tone ]
tran $step $run_to 0 $step
let lp = i(vslpp) - i(vslpn)
wrdata thd.data lp
meas tran vcm_v avg v(xdut.xcore.vcm) from=$from to=$to
meas tran n2_low_v min v(xdut.xcore.n2n) from=$from to=$to
meas tran n2_high_v max v(xdut.xcore.n2p) from=$from to=$to
.endc
