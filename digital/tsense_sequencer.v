// st/done sequencer: st low for 256 clock periods after the power-on reset,
// then conversions of 8 precharge periods each; done when both buffer
// outputs have risen, or 4096 periods after st rose (timeout, code 0).
module tsense_sequencer (
    input  wire clk,
    input  wire por,
    input  wire outp,
    input  wire outc,
    output reg  st,
    output reg  done,
    output reg  timeout
);
    localparam HOLD = 2'd0, CONVERT = 2'd1, PRECHARGE = 2'd2;
    localparam [12:0] HOLD_PERIODS = 13'd256;
    localparam [12:0] PRECHARGE_PERIODS = 13'd8;
    localparam [12:0] TIMEOUT_PERIODS = 13'd4096;

    reg [1:0]  state;
    reg [12:0] periods;

    always @(posedge clk or posedge por) begin
        if (por) begin
            state   <= HOLD;
            periods <= 13'd0;
            st      <= 1'b0;
            done    <= 1'b0;
            timeout <= 1'b0;
        end else begin
            case (state)
                HOLD, PRECHARGE: begin
                    if (periods + 13'd1 == (state == HOLD ? HOLD_PERIODS : PRECHARGE_PERIODS)) begin
                        state   <= CONVERT;
                        periods <= 13'd0;
                        st      <= 1'b1;
                        done    <= 1'b0;
                        timeout <= 1'b0;
                    end else begin
                        periods <= periods + 13'd1;
                    end
                end
                default: begin
                    if (outp && outc) begin
                        state   <= PRECHARGE;
                        periods <= 13'd0;
                        st      <= 1'b0;
                        done    <= 1'b1;
                    end else if (periods + 13'd1 == TIMEOUT_PERIODS) begin
                        state   <= PRECHARGE;
                        periods <= 13'd0;
                        st      <= 1'b0;
                        done    <= 1'b1;
                        timeout <= 1'b1;
                    end else begin
                        periods <= periods + 13'd1;
                    end
                end
            endcase
        end
    end
endmodule
