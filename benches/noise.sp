* noise: low-pass snr at gain 8 over 1 khz to 1 mhz, an estimate from .noise
.include spice/denbi.sp
.include benches/fixture.sp
.include benches/codes.sp
.param code=7
xdut inp inn lpp lpn bpp bpn hpp hpn b0 b1 b2 iref vdd 0 denbi
.include benches/start.sp

iinp half inp dc 0 ac 0.5u
iinn half inn dc 0 ac 0.5u 180

* the differential lp pin current as a voltage, 1 v per a; .noise takes only a voltage as its output
hlp lp_current 0 poly(2) vslpp vslpn 0 1 -1

.control
* the starting guesses follow the corner's temperature
alterparam temp_c=$temp
reset
set wr_vecnames
set wr_singlescale

* 1 ua peak differential in the passband
ac lin 1 1k 1k
let signal_rms = mag(v(lp_current))/sqrt(2)

* noise2 integrates over exactly the swept band; one summary gives each device's share
noise v(lp_current) iinp dec 20 1k 1meg 1000
setplot noise2
let lp_noise_na = onoise_total*1e9
let snr_db = 20*log10(ac1.signal_rms/onoise_total)
print lp_noise_na snr_db
print all > noise_shares.txt
.endc
.end
