rb_dac tap voltages, monotonicity and settling
.param tslot=100n trise=1n
.csparam slot={tslot}
vdda vdda 0 {vdd}
vddc vddc 0 {vddc}
ven en 0 {vdd}
iidac 0 idac 10u

* binary counter from pulse sources, one code per slot
vb0 b0 0 pulse(0 {vdd} {1*tslot} {trise} {trise} {1*tslot-trise} {2*tslot})
vb1 b1 0 pulse(0 {vdd} {2*tslot} {trise} {trise} {2*tslot-trise} {4*tslot})
vb2 b2 0 pulse(0 {vdd} {4*tslot} {trise} {trise} {4*tslot-trise} {8*tslot})
vb3 b3 0 pulse(0 {vdd} {8*tslot} {trise} {trise} {8*tslot-trise} {16*tslot})
vb4 b4 0 pulse(0 {vdd} {16*tslot} {trise} {trise} {16*tslot-trise} {32*tslot})
vb5 b5 0 pulse(0 {vdd} {32*tslot} {trise} {trise} {32*tslot-trise} {64*tslot})
vbb0 bb0 0 pulse({vdd} 0 {1*tslot} {trise} {trise} {1*tslot-trise} {2*tslot})
vbb1 bb1 0 pulse({vdd} 0 {2*tslot} {trise} {trise} {2*tslot-trise} {4*tslot})
vbb2 bb2 0 pulse({vdd} 0 {4*tslot} {trise} {trise} {4*tslot-trise} {8*tslot})
vbb3 bb3 0 pulse({vdd} 0 {8*tslot} {trise} {trise} {8*tslot-trise} {16*tslot})
vbb4 bb4 0 pulse({vdd} 0 {16*tslot} {trise} {trise} {16*tslot-trise} {32*tslot})
vbb5 bb5 0 pulse({vdd} 0 {32*tslot} {trise} {trise} {32*tslot-trise} {64*tslot})

xdac idac b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vtune en vdda 0 rb_dac

* ten amplifier gates and routing
xcload vtune 0 cparasitic c=150f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vtune)
tran 0.2n 6.4u
let tv = vector(64)
let k = 0
while k < 64
  let tk = (k + 0.95) * slot
  meas tran vk find v(vtune) at=$&tk
  let tv[k] = vk
  let k = k + 1
end
let steps = vector(63)
let k = 0
while k < 63
  let steps[k] = 100 * (tv[k+1] / tv[k] - 1)
  let k = k + 1
end
let span_ratio = tv[63] / tv[0]
let max_step_pct = vecmax(steps)
let min_step_pct = vecmin(steps)
let vtune0_mv = 1000 * tv[0]
let vtune63_mv = 1000 * tv[63]

* settling of the msb step, code 31 to 32, every switch of the tree changes
let vth = tv[31] + 0.632 * (tv[32] - tv[31])
let t_msb = 32 * slot
let t_msb_end = t_msb + slot
meas tran tcross when v(vtune)=$&vth rise=1 from=$&t_msb to=$&t_msb_end
let tau_ns = (tcross - t_msb - 0.5n) * 1e9
echo "span_ratio = $&span_ratio"
echo "max_step_pct = $&max_step_pct"
echo "min_step_pct = $&min_step_pct"
echo "vtune0_mv = $&vtune0_mv"
echo "vtune63_mv = $&vtune63_mv"
echo "tau_ns = $&tau_ns"
.endc
.end
