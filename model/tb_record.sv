// crisp-chop model, output record in gain 100

`timescale 1ns / 1ps

module tb_record;
    parameter real VDD = 1.8;
    parameter real COMMON = 0.3;
    parameter real TONE = 100.0e-6;
    parameter real TONE_HZ = 31.0;
    parameter real STOP_NS = 1.0e9;
    parameter real DT_NS = 100.0;
    parameter integer AVERAGE = 25;
    parameter real GAIN = 100.0;
    parameter string WAVEFORM = "model_record.txt";

    localparam real TWO_PI = 6.283185307179586;

    real sig;
    real ref_level;
    real out;
    real sum;
    logic phi1;
    logic phi2;
    integer file;
    integer count;
    integer steps;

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

    // Reference that centres the output at vdd/2, and the input tone
    initial begin
        ref_level = COMMON - (VDD / 2.0 - COMMON) / (GAIN - 1.0);
        sig = COMMON;
        forever begin
            #(DT_NS);
            sig = COMMON + TONE * $sin(TWO_PI * TONE_HZ * $realtime * 1.0e-9);
        end
    end

    // Write the mean of every AVERAGE steps, stamped at the middle of its window
    initial begin
        file = $fopen(WAVEFORM, "w");
        if (file == 0) begin
            $display("error: cannot open %s", WAVEFORM);
            $finish;
        end
        $fdisplay(file, "time out");
        sum = 0.0;
        count = 0;
        steps = 0;
        #(DT_NS / 2.0 + 0.002);
        while ($realtime < STOP_NS) begin
            sum = sum + out;
            count = count + 1;
            if (count == AVERAGE) begin
                $fdisplay(file, "%.9e %.12e", ($realtime - (AVERAGE - 1) * DT_NS / 2.0) * 1.0e-9, sum / AVERAGE);
                sum = 0.0;
                count = 0;
            end
            steps = steps + 1;
            if (steps % 1000000 == 0) $display("tb_record: %.1f s", $realtime * 1.0e-9);
            #(DT_NS);
        end
        $fclose(file);
        $display("tb_record: wrote %s to %.3f s", WAVEFORM, $realtime * 1.0e-9);
        $finish;
    end
endmodule
