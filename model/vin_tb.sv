// Model at a fixed line current and load, with the parameters of one corner
`timescale 1ns / 1ps

module vin_tb;

    parameter real IIN_A = 12.0e-3;
    parameter real RLOAD_OHM = 360.0;
    parameter integer SETTLE_CYCLES = 200;

    real iin, rload;
    logic clk, en;
    logic [5:0] persist;
    real vin, vout, ishunt;
    logic us, rdy, pass_en, tripped, pg;

    weave_shunt_model #(
`include "model_params.svh"
    ) dut (
        .IIN(iin), .RLOAD(rload), .CLK(clk), .EN(en), .PERSIST(persist),
        .VIN(vin), .VOUT(vout), .ISHUNT(ishunt), .US(us), .RDY(rdy), .PASS_EN(pass_en),
        .TRIPPED(tripped), .PG(pg)
    );

    // 1 MHz clock
    initial clk = 1'b0;
    always #500 clk = ~clk;

    // EN low while the line comes up, released after it
    initial begin
        persist = 6'd8;
        en = 1'b0;
        rload = RLOAD_OHM;
        iin = 0.0;
        #1000 iin = IIN_A;
        #10000 en = 1'b1;
        repeat (SETTLE_CYCLES) @(posedge clk);
        $display("model vin_v %.6f", vin);
        $display("model vout_v %.6f", vout);
        $display("model ishunt_a %.6e", ishunt);
        $display("model pass_en %0d", pass_en);
        $display("model tripped %0d", tripped);
        $display("model pg %0d", pg);
        $finish;
    end

endmodule
