* Chopping clocks
.param period=50u gap=100n edge=10n skew=0

* Start in phase 1 so that the operating point has the chopped path connected
* A skew moves phase 1's fall and phase 2's rise later together, so both gaps stay as they are.
vclk1 clk1 0 pulse({vdd} 0 {period/2-gap-edge+skew} {edge} {edge} {period/2+gap-edge-skew} {period})
vclk1b clk1b 0 pulse(0 {vdd} {period/2-gap-edge+skew} {edge} {edge} {period/2+gap-edge-skew} {period})
vclk2 clk2 0 pulse(0 {vdd} {period/2+skew} {edge} {edge} {period/2-gap-2*edge-skew} {period})
vclk2b clk2b 0 pulse({vdd} 0 {period/2+skew} {edge} {edge} {period/2-gap-2*edge-skew} {period})

* Drive through the clock buffers' output resistance
rclk1 clk1 phi1 1k
rclk1b clk1b phi1_b 1k
rclk2 clk2 phi2 1k
rclk2b clk2b phi2_b 1k
