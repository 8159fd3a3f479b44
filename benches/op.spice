* op: operating point of the constant-gm loop, schematic only
.include ../spice/sugarmatch.spice

* supply and enable
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k

* high gain
Vlg lowgain_source 0 0
Rlg lowgain_source lowgain 1k

Xdut rfin rfout en lowgain vdd 0 sugarmatch
Rin rfin 0 50
Rout rfout 0 50

* Devices are read by their schematic names, which extraction renumbers, so
* this bench runs with --schematic under make and binds no row.
.control
set num_threads=1
op
let idd_ma = -1000*i(vdd)
let gm_ma = @m.xdut.xcore.xbias.xma.msky130_fd_pr__nfet_01v8[gm]
let id_mb = @m.xdut.xcore.xbias.xmb.msky130_fd_pr__nfet_01v8[id]
let rset_ohm = v(xdut.xcore.xbias.nr)/id_mb
let gm_rset = gm_ma*rset_ohm
let ma_ua = 1e6*@m.xdut.xcore.xbias.xma.msky130_fd_pr__nfet_01v8[id]
let mc_ua = 1e6*@m.xdut.xcore.xbias.xmc.msky130_fd_pr__nfet_01v8[id]
let m1_ma = 1000*@m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8[id]
let gm_m1_ms = 1000*@m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8[gm]
echo "idd_ma = $&idd_ma"
echo "rset_ohm = $&rset_ohm"
echo "gm_rset = $&gm_rset"
echo "ma_ua = $&ma_ua"
echo "mc_ua = $&mc_ua"
echo "m1_ma = $&m1_ma"
echo "gm_m1_ms = $&gm_m1_ms"
.endc
.end
