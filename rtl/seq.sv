// SAR sequencer of the Phorvo thermal sensor.
// PD is taken in through two flops and stops the search synchronously, so CODE
// always holds one whole conversion and never a blend of two. The analog blocks
// sleep only once both PD and that stop are high (output sleep), and through reset,
// and wake as soon as PD falls. After release we wait N_W cycles, try one bit a cycle MSB first,
// load CODE, raise DONE and start again at once while PD stays low.

`timescale 1ns/1ps

module seq #(
    parameter int N_W = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    output logic [8:0] b,
    output logic [8:0] code,
    output logic       done,
    output logic       sleep
);

    typedef enum logic [1:0] {IDLE, WAIT, TRIAL} state_t;

    // reset synchroniser
    logic rst_meta, rst_sync_n;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
        else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

    // power-down synchroniser
    logic pd_meta, stopped;
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) {stopped, pd_meta} <= 2'b11;
        else             {stopped, pd_meta} <= {pd_meta, pd};

    // The blocks sleep through reset, so they never wake on a half-up supply. rst_n is in
    // the term itself because the flops only take their reset on an edge in simulation.
    assign sleep = ~rst_n | ~rst_sync_n | (pd & stopped);

    state_t     state;
    logic [1:0] wait_count;
    logic [3:0] bit_index;
    logic [8:0] trial;
    logic [8:0] kept;

    // cmp high: the DAC beats the numerator, so the bit under trial is too big
    assign kept = cmp ? (trial & ~(9'd1 << bit_index)) : trial;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state      <= IDLE;
            wait_count <= '0;
            bit_index  <= '0;
            trial      <= '0;
            code       <= '0;
            done       <= 1'b0;
        end else if (pd_meta) begin
            // stop: drop the search, keep CODE and DONE
            state <= IDLE;
            trial <= '0;
        end else begin
            case (state)
                IDLE: begin
                    state      <= (N_W > 0) ? WAIT : TRIAL;
                    wait_count <= 2'(N_W - 1);
                    bit_index  <= 4'd8;
                    trial      <= (N_W > 0) ? 9'd0 : 9'h100;
                    done       <= 1'b0;
                end
                WAIT: begin
                    if (wait_count == 0) begin
                        state <= TRIAL;
                        trial <= 9'h100;
                    end
                    wait_count <= wait_count - 2'd1;
                end
                TRIAL: begin
                    if (bit_index == 0) begin
                        code      <= kept;
                        done      <= 1'b1;
                        bit_index <= 4'd8;
                        trial     <= 9'h100;
                    end else begin
                        bit_index <= bit_index - 4'd1;
                        trial     <= kept | (9'd1 << (bit_index - 4'd1));
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    assign b = trial;

endmodule
