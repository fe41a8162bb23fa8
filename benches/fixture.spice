* bias from the bench's own supply
vbench vbench 0 3.3
ibias vbench ibias dc {ibias_ua*1u}

* clock through its source impedance
vclk clks 0 pulse(0 {vddc} 0.5u 2n 2n {duty*1u/fclk_mhz - 2n} {1u/fclk_mhz})
rclk clks clk 100

* signal source, 1 kohm per side
rsp sp inp 1k
rsn sn inn 1k

* specified load
cloadp outp 0 {cload_pf*1p}
cloadn outn 0 {cload_pf*1p}
