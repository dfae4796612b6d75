// One input and one output vector around seq, because vlnggen reorders ports.
`timescale 1ns/1ps

module seq_cosim (
    input  logic [3:0]  in_vec,   // {rst_n, pd, clk, cmp}
    output logic [19:0] out_vec   // {sleep, done, code, b}
);
    logic [8:0] b, code;
    logic       done, sleep;

    seq #(.N_W(3)) core (
        .clk   (in_vec[1]),
        .rst_n (in_vec[3]),
        .pd    (in_vec[2]),
        .cmp   (in_vec[0]),
        .b     (b),
        .code  (code),
        .done  (done),
        .sleep (sleep)
    );

    assign out_vec = {sleep, done, code, b};
endmodule
