* Parvane headroom, reference compliance and switch resistance
.param lp = 0
.include benches/harness.spice

vlp lp_src 0 {lp*vdd}
vin src 0 0.2125
xload out vdd 0 bench_load

* ADC switch alone
xsw sw swb vdd 0 vdd 0 bench_switch
.include benches/switch_resistance.spice

* thermal voltage
but ut 0 v=8.617e-5*(273.15 + temper)

.control
op
let iref_v = v(iref)
let i5_mid = @m.xdut.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
let tail_ua = 1e6*i5_mid
let load_ua = 1e6*@m.xdut.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
let sa_ron = 1/@m.xdut.xota.xsa.msky130_fd_pr__nfet_01v8_lvt[gds]
let sb_ron = 1/@m.xdut.xota.xsb.msky130_fd_pr__nfet_01v8_lvt[gds]
print iref_v tail_ua load_ua sa_ron sb_ron

* top of the input range
alter vin dc = 0.3375
op
let m5_vsd_mv = 1000*(v(vdd) - v(xdut.xota.tail))
let m5_margin_mv = m5_vsd_mv - 1000*@m.xdut.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m5_loss_pct = 100*(1 - @m.xdut.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[id]/op1.i5_mid)
let m7_vsd_mv = 1000*(v(vdd) - v(out))
let m7_margin_mv = m7_vsd_mv - 1000*@m.xdut.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print m5_vsd_mv m5_margin_mv m5_loss_pct m7_vsd_mv m7_margin_mv

* bottom of the input range
alter vin dc = 0.0875
op
let inn_vsd_mv = 1000*(v(xdut.xota.tail) - v(xdut.xota.d1))
let inn_margin_mv = inn_vsd_mv - 5000*v(ut)
print inn_vsd_mv inn_margin_mv

* Cb park switch, on in LP mode only
alterparam lp = 1
reset
op
let sp_ron = 1/@m.xdut.xota.xsp.msky130_fd_pr__nfet_01v8_lvt[gds]
print sp_ron

* LP currents at mid range
alter vin dc = 0.2125
op
let tail_lp_ua = 1e6*@m.xdut.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
let load_lp_ua = 1e6*@m.xdut.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
print tail_lp_ua load_lp_ua
.endc
