// seq: Argent-Delta wake-up sequencer.
// EN is the asynchronous reset (EN low: RST = 1, VALID = 0). EN is synchronised to CLK by two
// flip-flops; from the cycle the synchroniser releases, RST stays high for 8 CLK cycles and VALID
// rises at cycle 16 and stays. The count then stops, so nothing toggles while converting.
// The state is a 3-bit cycle counter plus two flags, past8 (RST = !past8) and valid_q (VALID):
// each output is one flip-flop, so no decoding glitch reaches the stages, and the 17 states
// need five flip-flops (seven with the synchroniser), the fewest the count allows.
module seq (
    input  logic CLK,
    input  logic EN,
    output logic RST,
    output logic VALID
);
    logic       sync1, sync2;   // EN synchroniser
    logic [2:0] low;            // cycles since release, modulo 8
    logic       past8;          // 8 cycles done: RST released
    logic       valid_q;        // 16 cycles done: VALID, and the count stops

    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            sync1   <= 1'b0;
            sync2   <= 1'b0;
            low     <= '0;
            past8   <= 1'b0;
            valid_q <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            sync2 <= sync1;
            if (sync2 && !valid_q) begin
                low <= low + 3'd1;
                if (low == 3'd7) begin
                    if (past8) valid_q <= 1'b1;
                    else       past8   <= 1'b1;
                end
            end
        end
    end

    assign RST   = ~past8;
    assign VALID = valid_q;
endmodule
