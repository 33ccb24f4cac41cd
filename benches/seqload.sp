* Smiora seqload: the load that the macro hangs on the sequencer's HDR_OFF and ISO0 outputs

.include ../build/xschem/sm_header.spice
.include ../build/xschem/sm_retention.spice
.include ../build/xschem/sm_wdrv.spice
.include ../build/xschem/sm_isodrv.spice
.include ../spice/sm_ctrl.spice

vdd vdd 0 {vdd}

* HDR_OFF: header, retention block, the 16 write drivers' sleep and hold switches, wire
xheader hdr_off vddp vdd 0 sm_header
xretention hdr_off vssl vdd 0 sm_retention
xwdrv0 0 hdr_off wbl0 vddp vssl 0 sm_wdrv
xwdrv1 0 hdr_off wbl1 vddp vssl 0 sm_wdrv
xwdrv2 0 hdr_off wbl2 vddp vssl 0 sm_wdrv
xwdrv3 0 hdr_off wbl3 vddp vssl 0 sm_wdrv
xwdrv4 0 hdr_off wbl4 vddp vssl 0 sm_wdrv
xwdrv5 0 hdr_off wbl5 vddp vssl 0 sm_wdrv
xwdrv6 0 hdr_off wbl6 vddp vssl 0 sm_wdrv
xwdrv7 0 hdr_off wbl7 vddp vssl 0 sm_wdrv
xwdrv8 0 hdr_off wbl8 vddp vssl 0 sm_wdrv
xwdrv9 0 hdr_off wbl9 vddp vssl 0 sm_wdrv
xwdrv10 0 hdr_off wbl10 vddp vssl 0 sm_wdrv
xwdrv11 0 hdr_off wbl11 vddp vssl 0 sm_wdrv
xwdrv12 0 hdr_off wbl12 vddp vssl 0 sm_wdrv
xwdrv13 0 hdr_off wbl13 vddp vssl 0 sm_wdrv
xwdrv14 0 hdr_off wbl14 vddp vssl 0 sm_wdrv
xwdrv15 0 hdr_off wbl15 vddp vssl 0 sm_wdrv
xcw_hdr_off hdr_off 0 cparasitic c=20f

* ISO0: the ISO driver with its output wire, and the control's own ISO input; the control idles
* with its clock and inputs low and READY high
xisobuf iso0 iso vdd 0 sm_isodrv
xcw_iso iso 0 cparasitic c=60f
xctrl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddp iso0 al0 al0b al1 al1b al2 al2b al3 al3b
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 rden wren waen pcreq len vddp 0 sm_ctrl

* Each net is driven through 100 ohm with 0.1 ns edges: up at 2 ns, down at 12 ns. The charge
* drawn over 5 ns from each edge, over VDD, is the load that a driver of the net has to move.
vhdr hdr_src 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 40n)
rhdr hdr_src hdr_off 100
viso iso_src 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 40n)
riso iso_src iso0 100

.control
tran 5p 18n
let ihdr = -i(vhdr)
let iiso = -i(viso)
meas tran qhdr_rise integ ihdr from=2n to=7n
meas tran qhdr_fall integ ihdr from=12n to=17n
meas tran qiso_rise integ iiso from=2n to=7n
meas tran qiso_fall integ iiso from=12n to=17n
let vsupply = v(vdd)[0]
let hdr_off_rise_ff = qhdr_rise / vsupply * 1e15
let hdr_off_fall_ff = -qhdr_fall / vsupply * 1e15
let iso_rise_ff = qiso_rise / vsupply * 1e15
let iso_fall_ff = -qiso_fall / vsupply * 1e15
let hdr_off_load_ff = (hdr_off_rise_ff + hdr_off_fall_ff + abs(hdr_off_rise_ff - hdr_off_fall_ff)) / 2
let iso_load_ff = (iso_rise_ff + iso_fall_ff + abs(iso_rise_ff - iso_fall_ff)) / 2
print hdr_off_rise_ff hdr_off_fall_ff iso_rise_ff iso_fall_ff hdr_off_load_ff iso_load_ff
rusage all
.endc

.end
