// crisp-chop model, 50 mV step in gain 10

`timescale 1ns / 1ps

module tb_step;
    parameter real VDD = 1.8;
    parameter real COMMON = 0.3;
    parameter real STEP = 50.0e-3;
    parameter real STEP_AT_NS = 400.0e3;
    parameter real STOP_NS = 2.0e6;
    parameter real DT_NS = 100.0;
    parameter real GAIN = 10.0;
    parameter string WAVEFORM = "model_settle.txt";


    real sig;
    real ref_level;
    real out;
    logic phi1;
    logic phi2;
    integer file;

    crisp_chop_model #(
`include "model_parameters.svh"
    ) dut (
        .sig(sig),
        .ref_level(ref_level),
        .phi1(phi1),
        .phi2(phi2),
        .out(out)
    );

    chop_clocks clocks (
        .phi1(phi1),
        .phi2(phi2)
    );

    // Reference that centres the output at vdd/2, and the step
    // Rows just before and after the step keep its edge sharp in the file, because the
    // period averages would otherwise see a 100 ns ramp across the clock edge.
    initial begin
        ref_level = COMMON - (VDD / 2.0 - COMMON) / (GAIN - 1.0);
        sig = COMMON - STEP / 2.0;
        #(STEP_AT_NS - 0.001) write_row();
        #0.001 sig = COMMON + STEP / 2.0;
        #0.001 write_row();
    end

    task automatic write_row;
        $fdisplay(file, "%.12e %.6e %.9e %.12e", $realtime * 1.0e-9, phi1 ? VDD : 0.0, sig, out);
    endtask

    // Write one row a step, in the columns of the transistor bench
    initial begin
        file = $fopen(WAVEFORM, "w");
        if (file == 0) begin
            $display("error: cannot open %s", WAVEFORM);
            $finish;
        end
        $fdisplay(file, "time clock vin out");
        #(DT_NS / 2.0 + 0.002);
        while ($realtime < STOP_NS) begin
            write_row();
            #(DT_NS);
        end
        $fclose(file);
        $display("tb_step: wrote %s to %.0f us", WAVEFORM, $realtime * 1.0e-3);
        $finish;
    end
endmodule
