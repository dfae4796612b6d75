// First code after release from power-down at each of the sweep's 14 temperatures, on the model,
// then at 27 C on each supply for the supply crossings.

`timescale 1ns/1ps

module model_codes;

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
        for (int t = -20; t <= 110; t += 10) begin
            pd = 1'b1;
            repeat (5) @(posedge clk);
            temp_c = t;
            pd = 1'b0;
            @(posedge done);
            $display("model_code %0d %0d", t, code);
        end
        temp_c = 27.0;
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

    // a conversion takes 14 cycles, so 20 us a conversion is generous
    initial begin
        #400000 $display("model_codes: timed out");
        $fatal(1);
    end

endmodule
