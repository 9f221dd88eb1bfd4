cmfb loop margin at codes 0 and 7 for the n1 and n2 instances
.include benches/blocks/cmfb_plant.inc

vdd vdd 0 {vdd}

* common-mode resistance as rhigh, 180 k/(2 + a + a^2/2) at n1 and 360 k/(2 + a^2/(2 + a)) at n2:
* 51.4 k and 4.29 k, 154 k and 42.9 k at tt
xn1_c0 vdd 0 loopcode0 rcml=34.68u leadw=8.2u rzl=218u ciw=74.3u
xn1_c7 vdd 0 loopcode7 rcml=2.79u leadw=8.2u rzl=218u ciw=74.3u
xn2_c0 vdd 0 loopcode0 rcml=104.26u leadw=13u rzl=186u ciw=113u
xn2_c7 vdd 0 loopcode7 rcml=28.88u leadw=13u rzl=186u ciw=113u

.control
set wr_vecnames
set wr_singlescale
set loops = ( n1_c0 n1_c7 n2_c0 n2_c7 )

op
foreach loop $loops
  let {$loop}_offset_mv = 1e3*((v(x{$loop}.np)+v(x{$loop}.nn))/2-v(x{$loop}.vcm))
  let {$loop}_x_from_vcm_mv = 1e3*(v(x{$loop}.x)-v(x{$loop}.vcm))
  let {$loop}_vcmc_v = v(x{$loop}.ret)
  let {$loop}_vcmc_above_vbn_mv = 1e3*(v(x{$loop}.ret)-v(x{$loop}.vbn))
  let {$loop}_supply_ua = 1e6*i(v.x{$loop}.vsupply)
  print {$loop}_offset_mv {$loop}_x_from_vcm_mv {$loop}_vcmc_v {$loop}_vcmc_above_vbn_mv {$loop}_supply_ua
end

* tian's method, every loop at once, since the loops share only the supply
foreach loop $loops
  alter @v.x{$loop}.vprobe[acmag]=1
end
ac dec 50 10 10meg
set voltage_run = $curplot
foreach loop $loops
  alter @v.x{$loop}.vprobe[acmag]=0
  alter @i.x{$loop}.iprobe[acmag]=1
end
ac dec 50 10 10meg

foreach loop $loops
  let forward_v = {$voltage_run}.v(x{$loop}.fwd)
  let return_v = {$voltage_run}.v(x{$loop}.ret)
  let probe_i = i(v.x{$loop}.vprobe)
  wrdata stb_{$loop}.data forward_v return_v probe_i

  let voltage_ratio = -return_v/forward_v
  let current_ratio = (1-probe_i)/probe_i
  let loop_gain = (voltage_ratio*current_ratio-1)/(voltage_ratio+current_ratio+2)
  let {$loop}_gain_10hz_db = db(loop_gain[0])
  print {$loop}_gain_10hz_db
end
echo stb_group pm_deg n1_c0 n1_c7 n2_c0 n2_c7
.endc
.end
