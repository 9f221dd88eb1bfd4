daca match: unit copy error and output error current with zero input
.csparam supply={vdd}

* bench bias lines
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vcm vcm 0 {vdd/2}
ibn bench nref 1u
xbn nref nref 0 0 sg13_lv_nmos w=2u l=8u
ebn vbn 0 nref 0 1
ibp pref 0 1u
xbp pref pref bench bench sg13_lv_pmos w=1u l=2u
ebp vbp 0 pref 0 1
vncs ncs 0 0.2
ibnc bench ncref 1u
xbnc ncref ncref ncs 0 sg13_lv_nmos w=4u l=0.5u
ebnc vbnc 0 ncref 0 1
vpcs bench pcs 0.2
ibpc pcref 0 1u
xbpc pcref pcref pcs bench sg13_lv_pmos w=4u l=0.5u
ebpc vbpc 0 pcref 0 1
icmc bench cmref 1.5u
xcmc cmref cmref 0 0 sg13_lv_nmos w=3u l=8u
ecmc vcmc 0 cmref 0 1

* code lines
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

* zero input, outputs held at vcm
iinp 0 inp 0
cinp inp 0 30f
iinn 0 inn 0
cinn inn 0 30f
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}

xdaca inp inn inp inn outp outn b0 b1 b2 vcm vcmc vbn vbnc vbp vbpc vdd 0 daca

.control
* the unit currents are read from the devices, so this part needs the schematic
op
let unit = @n.xdaca.xmu0p.nsg13_lv_pmos[ids]
let input = @n.xdaca.xmip.nsg13_lv_pmos[ids]
let unit_error = (unit - input) * 1e9
echo "daca_unit_error_na = $&unit_error"
* the switched units are instances of daca_unit, so their mirror device is xu<index><half>.xmu
foreach half p n
  let input = @n.xdaca.xmi{$half}.nsg13_lv_pmos[ids]
  let unit = @n.xdaca.xmu0{$half}.nsg13_lv_pmos[ids]
  let unit_error = (unit - input) * 1e9
  echo "unit 0$half error na: $&unit_error"
  foreach index 1 2 3 4 5 6 7
    let unit = @n.xdaca.xu{$index}{$half}.xmu.nsg13_lv_pmos[ids]
    let unit_error = (unit - input) * 1e9
    echo "unit $index$half error na: $&unit_error"
  end
end

* the error with the common mode removed is what is left after the common-mode loop trims vcmc
foreach code 0 7
  alter vb0 dc = ($code % 2) * supply
  alter vb1 dc = (floor($code / 2) % 2) * supply
  alter vb2 dc = (floor($code / 4) % 2) * supply
  op
  let sink_p = -i(voutp) * 1e9
  let sink_n = -i(voutn) * 1e9
  let differential = (sink_p - sink_n) / 2
  let common = (sink_p + sink_n) / 2
  echo "daca_error_code{$code}_na = $&sink_p"
  echo "daca_error_diff_code{$code}_na = $&differential"
  echo "daca_error_cm_code{$code}_na = $&common"
end
.endc
.end
