`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] t_int,
    output logic        rst,
    output logic        sel,
    output logic        shr,
    output logic        shs,
    output logic        busy
);

    // edge times in 20 ns clocks from the accepting edge
    localparam logic [6:0] GATES_CLOSE   = 7'd20;
    localparam logic [6:0] RESET_RELEASE = 7'd70;
    localparam logic [6:0] RESET_SAMPLE  = 7'd120;
    localparam logic [6:0] SELECT_HOLD   = 7'd25;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        EXPOSE,
        HOLD
    } phase_t;

    phase_t      phase;
    logic [11:0] count;
    logic [11:0] exposure;
    logic [11:0] count_next;

    assign count_next = count + 12'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= IDLE;
            count    <= '0;
            exposure <= '0;
            rst      <= 1'b1;
            sel      <= 1'b0;
            shr      <= 1'b0;
            shs      <= 1'b0;
            busy     <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    if (start) begin
                        phase    <= SETTLE;
                        count    <= '0;
                        exposure <= t_int;
                        sel      <= 1'b1;
                        busy     <= 1'b1;
                    end
                end

                SETTLE: begin
                    count <= count_next;
                    if (count_next == 12'(GATES_CLOSE)) begin
                        shr <= 1'b1;
                        shs <= 1'b1;
                    end
                    if (count_next == 12'(RESET_RELEASE)) begin
                        rst <= 1'b0;
                    end
                    if (count_next == 12'(RESET_SAMPLE)) begin
                        count <= '0;
                        shr   <= 1'b0;
                        // a zero-length exposure samples the signal with the reset level
                        if (exposure == '0) begin
                            shs   <= 1'b0;
                            phase <= HOLD;
                        end else begin
                            phase <= EXPOSE;
                        end
                    end
                end

                EXPOSE: begin
                    count <= count_next;
                    if (count_next == exposure) begin
                        count <= '0;
                        shs   <= 1'b0;
                        phase <= HOLD;
                    end
                end

                HOLD: begin
                    count <= count_next;
                    if (count_next == 12'(SELECT_HOLD)) begin
                        count <= '0;
                        rst   <= 1'b1;
                        sel   <= 1'b0;
                        busy  <= 1'b0;
                        phase <= IDLE;
                    end
                end
            endcase
        end
    end

endmodule
