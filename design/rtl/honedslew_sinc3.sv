// Sinc3 decimator by 32 for the modulator bitstream.

`timescale 1ns / 1ps

module honedslew_sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    output logic [15:0] data,
    output logic        valid
);

    localparam logic [15:0] MIDSCALE = 16'd16384;

    logic        sample;
    logic [4:0]  phase;        // bits sampled in the current slot
    logic        slot_end;     // the last bit of a slot is in sample
    logic [1:0]  filled;       // word slots completed since reset, up to 2
    logic [15:0] integrator1, integrator2, integrator3;
    logic [15:0] delay1, delay2, delay3;
    logic [15:0] next1, next2, next3;
    logic [15:0] comb1, comb2, comb3;

    // FALLING EDGE
    // bs changes after the rising edge, so it is sampled half a period later. The slot phase counts
    // sampled bits, which ties the word boundaries to the first falling edge after reset whichever
    // clock phase rst_n is released in.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample   <= 1'b0;
            phase    <= '0;
            slot_end <= 1'b0;
        end else begin
            sample   <= bs;
            phase    <= phase + 5'd1;
            slot_end <= (phase == 5'd31);
        end
    end

    // INTEGRATORS
    // Each stage adds the new value of the stage before, so the word of a slot includes its last bit.
    // All registers are 16 bits and wrap, which is exact because the comb output lies in 0 to 32768.
    always_comb begin
        next1 = integrator1 + {15'd0, sample};
        next2 = integrator2 + next1;
        next3 = integrator3 + next2;
    end

    // COMBS
    always_comb begin
        comb1 = next3 - delay1;
        comb2 = comb1 - delay2;
        comb3 = comb2 - delay3;
    end

    // RISING EDGE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            delay1      <= '0;
            delay2      <= '0;
            delay3      <= '0;
            filled      <= '0;
            data        <= '0;
            valid       <= 1'b0;
        end else begin
            integrator1 <= next1;
            integrator2 <= next2;
            integrator3 <= next3;
            valid       <= 1'b0;
            if (slot_end) begin
                delay1 <= next3;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= comb3 - MIDSCALE;
                // The first two windows after reset hold only 32 and 64 of the 94 taps
                if (filled == 2'd2)
                    valid <= 1'b1;
                else
                    filled <= filled + 2'd1;
            end
        end
    end

endmodule
