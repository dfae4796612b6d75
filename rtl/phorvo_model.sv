// Phorvo on its real-number model: the sequencer around phorvo_analog, whose power-down is
// the sequencer's sleep as on the chip. Temperature and supply come in as reals.

`timescale 1ns/1ps

module phorvo_model (
    input  real        temp_c,
    input  real        vdd,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    output logic [8:0] code,
    output logic       done,
    output logic [8:0] b
);

    logic cmp, sleep;

    seq #(.N_W(3)) sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .cmp   (cmp),
        .b     (b),
        .code  (code),
        .done  (done),
        .sleep (sleep)
    );

    phorvo_analog analog (
        .temp_c (temp_c),
        .vdd    (vdd),
        .pd     (sleep),
        .b      (b),
        .cmp    (cmp)
    );

endmodule
