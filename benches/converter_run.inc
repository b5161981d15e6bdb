* ============================================================================
* converter_run.inc : trip search, transient run and waveform export
* ============================================================================
.csparam t_end = {t_end}
.csparam tran_step = {tran_step}
.csparam progress = {progress}

.control
* ngspice lowers the truncation tolerance to 1 in any deck that holds XSPICE
* devices. Its usual 7 takes a quarter of the timepoints of a converter run
* at a 1 ns step and a third at 4 ns (design review 4.32).
set xtrtol = 7

* pass 1: trip points
tran 1n $&ramp_time
meas tran t_trip_a when v(rep_oka)=0.6 rise=1
meas tran t_trip_b when v(rep_okb)=0.6 rise=1
let trip_a_v = va_low + (va_high - va_low)*t_trip_a/ramp_time
let trip_b_v = vb_low + (vb_high - vb_low)*t_trip_b/ramp_time
print trip_a_v trip_b_v
alterparam va0 = $&trip_a_v
alterparam vb0 = $&trip_b_v
alterparam pass = 2
reset

* pass 2: converter
save v(vouta) v(voutb) v(capa) v(capb) i(vm_il) v(vsup2) i(vm_in) i(vm_la) i(vm_lb)
+    v(xdut.ph2) v(xdut.ph1) v(xdut.ph0)
+    i(vm_vdda) i(vm_vins) i(vm_voa) i(vm_sa) i(vm_sb)
+    v(vin) v(lx1) v(lx2) v(xdut.sw3d) v(xdut.xps.sw4d)
+    v(xdut.g1) v(xdut.xps.g2) v(xdut.g3) v(xdut.xps.g4) v(xdut.xps.g5)
+    v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.en5) v(xdut.p4)
+    v(xdut.pk) v(xdut.a_ok) v(xdut.b_ok) v(xdut.zh) v(xdut.zl) v(xdut.vps) v(xdut.vc)
+    v(xdut.arm_pk) v(xdut.arm_a) v(xdut.arm_b) v(xdut.arm_zh) v(xdut.arm_zl)
if progress
  stop when time > 650n
  tran $&tran_step $&t_end
  let cycle_done = 1
  while time[length(time)-1] < t_end - 1n
    echo "progress: cycle $&cycle_done"
    let next_stop = time[length(time)-1] + 500n
    delete all
    stop when time > $&next_stop
    resume
    let cycle_done = cycle_done + 1
  end
else
  tran $&tran_step $&t_end
end
rusage time

* waveform for the figures
let il = i(vm_il)
let pin = v(vsup2)*i(vm_in)
let pouta = v(vouta)*i(vm_la)
let poutb = v(voutb)*i(vm_lb)
let stored = 0.5*4.7u*(v(capa)^2+v(capb)^2) + 0.5*4.7u*il^2
let ph2 = v(xdut.ph2)
let ph1 = v(xdut.ph1)
let ph0 = v(xdut.ph0)
let en1 = v(xdut.en1)
let en2 = v(xdut.en2)
let en3 = v(xdut.en3)
let en4 = v(xdut.en4)
let en5 = v(xdut.en5)
let p4 = v(xdut.p4)
let pk = v(xdut.pk)
let a_ok = v(xdut.a_ok)
let b_ok = v(xdut.b_ok)
let zh = v(xdut.zh)
let zl = v(xdut.zl)
let arm_pk = v(xdut.arm_pk)
let arm_a = v(xdut.arm_a)
let arm_b = v(xdut.arm_b)
let arm_zh = v(xdut.arm_zh)
let arm_zl = v(xdut.arm_zl)
let vps = v(xdut.vps)
let vc = v(xdut.vc)
let i_vdda = i(vm_vdda)
let i_vins = i(vm_vins)
let i_voa = i(vm_voa)
let i_sensa = i(vm_sa)
let i_sensb = i(vm_sb)
let vsup = v(vsup2)
let vlx1 = v(lx1)
write converter.raw il vouta voutb pin pouta poutb stored ph2 ph1 ph0 en1 en2 en3 en4 en5 p4 pk a_ok b_ok zh zl arm_pk arm_a arm_b arm_zh arm_zl vps vc i_vdda i_vins i_voa i_sensa i_sensb vsup vlx1

* gate oxide of every power device, gate to source, drain and bulk
* (the elementwise larger of a and b is (a + b + |a - b|)/2)
let g1 = v(xdut.g1)
let g2 = v(xdut.xps.g2)
let g3 = v(xdut.g3)
let g4 = v(xdut.xps.g4)
let g5 = v(xdut.xps.g5)
let sw3d = v(xdut.sw3d)
let sw4d = v(xdut.xps.sw4d)
let ox = abs(g1 - v(vin))
let ox = 0.5*(ox + abs(g1 - v(lx1)) + abs(ox - abs(g1 - v(lx1))))
let ox = 0.5*(ox + abs(g2) + abs(ox - abs(g2)))
let ox = 0.5*(ox + abs(g2 - v(lx1)) + abs(ox - abs(g2 - v(lx1))))
let ox = 0.5*(ox + abs(g3) + abs(ox - abs(g3)))
let ox = 0.5*(ox + abs(g3 - sw3d) + abs(ox - abs(g3 - sw3d)))
let ox = 0.5*(ox + abs(v(vin) - sw3d) + abs(ox - abs(v(vin) - sw3d)))
let ox = 0.5*(ox + abs(v(vin) - v(lx2)) + abs(ox - abs(v(vin) - v(lx2))))
let ox = 0.5*(ox + abs(g4) + abs(ox - abs(g4)))
let ox = 0.5*(ox + abs(g4 - v(vouta)) + abs(ox - abs(g4 - v(vouta))))
let ox = 0.5*(ox + abs(g4 - sw4d) + abs(ox - abs(g4 - sw4d)))
let ox = 0.5*(ox + abs(v(voutb) - sw4d) + abs(ox - abs(v(voutb) - sw4d)))
let ox = 0.5*(ox + abs(v(voutb) - v(lx2)) + abs(ox - abs(v(voutb) - v(lx2))))
let ox = 0.5*(ox + abs(v(voutb)) + abs(ox - abs(v(voutb))))
let ox = 0.5*(ox + abs(g5 - v(voutb)) + abs(ox - abs(g5 - v(voutb))))
let ox = 0.5*(ox + abs(g5 - v(lx2)) + abs(ox - abs(g5 - v(lx2))))
meas tran oxide_max_v max ox
.endc
