* stb: loop gain of both common-mode loops and of the regulating amplifiers, by tian's method
.include spice/denbi.sp
.include benches/fixture.sp
.include benches/codes.sp

* half p's loops open at the probes; half n keeps its own ties inside the core
xdut inp inn lpp lpn bpp bpn hpp hpn b0 b1 b2 iref vdd 0 ret_cmfb1 fwd_cmfb1 ret_cmfb2 fwd_cmfb2
+ fwd_cf1 ret_cf2 fwd_cf2 ret_cf3 fwd_cf3 ret_daca1 fwd_daca1 ret_daca2 fwd_daca2 denbi_core
vret_cf1 inp ret_cf1 0
.include benches/start_core.sp
.nodeset v(iref)=0.4 v(ret_cmfb1)=0.39 v(ret_cmfb2)=0.39

vprobe_cmfb1 ret_cmfb1 fwd_cmfb1 dc 0 ac 0
iprobe_cmfb1 0 ret_cmfb1 dc 0 ac 0
vprobe_cmfb2 ret_cmfb2 fwd_cmfb2 dc 0 ac 0
iprobe_cmfb2 0 ret_cmfb2 dc 0 ac 0
vprobe_cf1 ret_cf1 fwd_cf1 dc 0 ac 0
iprobe_cf1 0 ret_cf1 dc 0 ac 0
vprobe_cf2 ret_cf2 fwd_cf2 dc 0 ac 0
iprobe_cf2 0 ret_cf2 dc 0 ac 0
vprobe_cf3 ret_cf3 fwd_cf3 dc 0 ac 0
iprobe_cf3 0 ret_cf3 dc 0 ac 0
vprobe_daca1 ret_daca1 fwd_daca1 dc 0 ac 0
iprobe_daca1 0 ret_daca1 dc 0 ac 0
vprobe_daca2 ret_daca2 fwd_daca2 dc 0 ac 0
iprobe_daca2 0 ret_daca2 dc 0 ac 0

iinp half inp 0
iinn half inn 0

.control
* the starting guesses follow the corner's temperature
alterparam temp_c=$temp
reset
set wr_vecnames
set wr_singlescale
foreach code 0 7
  alterparam code=$code
  reset
  foreach loop cmfb1 cmfb2 cf1 cf2 cf3 daca1 daca2
    alter vprobe_$loop acmag=1
    ac dec 20 10 1g
    let forward_v = v(fwd_$loop)
    let return_v = v(ret_$loop)
    set voltage_run = $curplot
    alter vprobe_$loop acmag=0
    alter iprobe_$loop acmag=1
    ac dec 20 10 1g
    let forward_v = {$voltage_run}.forward_v
    let return_v = {$voltage_run}.return_v
    let probe_i = i(vprobe_$loop)
    wrdata stb_{$loop}_c{$code}.data forward_v return_v probe_i
    alter iprobe_$loop acmag=0
  end
end
echo stb_group cmfb_pm_deg cmfb1_c0 cmfb1_c7 cmfb2_c0 cmfb2_c7
echo stb_group rgc_pm_deg cf1_c0 cf1_c7 cf2_c0 cf2_c7 cf3_c0 cf3_c7 daca1_c0 daca1_c7 daca2_c0 daca2_c7
.endc
.end
