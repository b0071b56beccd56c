* Choppers held in phase {phase}
vclk1 clk1 0 {phase == 1 ? vdd : 0}
vclk1b clk1b 0 {phase == 1 ? 0 : vdd}
vclk2 clk2 0 {phase == 1 ? 0 : vdd}
vclk2b clk2b 0 {phase == 1 ? vdd : 0}
rclk1 clk1 phi1 1k
rclk1b clk1b phi1_b 1k
rclk2 clk2 phi2 1k
rclk2b clk2b phi2_b 1k
