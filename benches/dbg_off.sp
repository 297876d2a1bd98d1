dbg light off
.include $ROOT/benches/channel.inc
vdd vdd 0 {vdd}
ibg 0 pd pwl(0 100u 2u 100u 2.01u 0)
iph 0 pd pwl(0 0 12u 0 12.0015u 2u 12.003u 2u 12.0045u 0)
vgrid grid 0 pulse(0 0 12u 0.1n 0.1n 0.1n 0.4n 20)
vg2 g2 0 pulse(0 1m 2u 1n 1n 0 2n 500)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(stop1) v(stop2) v(stop3) v(xdut.tia_out) v(xdut.dummy_out) v(xdut.pa_outp) v(xdut.pa_outn) v(xdut.track) v(xdut.hold) v(xdut.xalc.gate) v(xdut.xalc.fast) v(xdut.cmp_low_p) v(xdut.cmp_low_n) v(xdut.xpostamp.gp) v(xdut.xpostamp.gn)
tran 0.2n 13u 0 5n
wrdata dbg.txt v(xdut.tia_out) v(xdut.dummy_out) v(xdut.pa_outp) v(xdut.pa_outn) v(xdut.track) v(xdut.hold) v(xdut.xalc.gate) v(xdut.xalc.fast) v(xdut.cmp_low_p) v(xdut.cmp_low_n) v(stop1) v(stop3) v(xdut.xpostamp.gp) v(xdut.xpostamp.gn)
.endc
.end
