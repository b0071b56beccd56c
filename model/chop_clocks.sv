// Non-overlapping chopper clocks

`timescale 1ns / 1ps

module chop_clocks #(
    parameter real PERIOD_NS = 50.0e3,
    parameter real GAP_NS = 100.0
) (
    output logic phi1,
    output logic phi2
);

    // Start in phase 1, as the transistor benches do
    initial begin
        phi1 = 1'b1;
        phi2 = 1'b0;
        forever begin
            #(PERIOD_NS / 2.0 - GAP_NS) phi1 = 1'b0;
            #(GAP_NS) phi2 = 1'b1;
            #(PERIOD_NS / 2.0 - GAP_NS) phi2 = 1'b0;
            #(GAP_NS) phi1 = 1'b1;
        end
    end

endmodule
