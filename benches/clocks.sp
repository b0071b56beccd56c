* Chopping clocks
.param period=50u gap=100n edge=10n

* Start in phase 1 so that the operating point has the chopped path connected
vclk1 clk1 0 pulse({vdd} 0 {period/2-gap-edge} {edge} {edge} {period/2+gap-edge} {period})
vclk1b clk1b 0 pulse(0 {vdd} {period/2-gap-edge} {edge} {edge} {period/2+gap-edge} {period})
vclk2 clk2 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-gap-2*edge} {period})
vclk2b clk2b 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-gap-2*edge} {period})

* Drive through the clock buffers' output resistance
rclk1 clk1 phi1 1k
rclk1b clk1b phi1_b 1k
rclk2 clk2 phi2 1k
rclk2b clk2b phi2_b 1k
