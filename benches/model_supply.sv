// First code after release at 27 C on each supply, on the model, for the supply crossings.

`timescale 1ns/1ps

module model_supply;

    logic       clk = 1'b0, rst_n = 1'b0, pd = 1'b1;
    logic [8:0] code, b;
    logic       done;
    real        temp_c = 27.0, vdd = 1.2;
    real        supplies [3] = '{1.08, 1.2, 1.32};

    phorvo_model dut (
        .temp_c (temp_c), .vdd (vdd), .clk (clk), .rst_n (rst_n), .pd (pd),
        .code (code), .done (done), .b (b)
    );

    `include "model_params.svh"

    always #500 clk = ~clk;

    initial begin
        #2000 rst_n = 1'b1;
        foreach (supplies[k]) begin
            pd = 1'b1;
            repeat (5) @(posedge clk);
            vdd = supplies[k];
            pd = 1'b0;
            @(posedge done);
            $display("model_supply_code %.2f %0d", vdd, code);
        end
        $finish;
    end

    initial begin
        #100000 $display("model_supply: timed out");
        $fatal(1);
    end

endmodule
