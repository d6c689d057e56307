// loop_behav: bring-up stand-ins for the blocks around the fb-domain logic, for the
// behavioural loop deck only (never a sign-off bench, never part of the IP).
// A multi-modulus divider that takes a new ratio on each of its own output edges with
// latency P, a selector that swallows one ck cycle per request toggle, and the real
// fb-domain logic (urbel_fbdom) between them. No delays inside: d_cosim cannot roll back
// an event that Icarus scheduled ahead of the analog time, so delays stay in the deck.
`timescale 1ns/1ps
module loop_behav #(
    parameter int P        = 2,          // word-to-count latency of the divider (the mmd's)
    parameter int FCW_INT  = 12,         // 12.42 = 600 MHz * 1.035 / 50 MHz
    parameter int FCW_FRAC = 7046431,    // round(0.42 * 2^24)
    parameter int NC_INT   = 12,         // carrier ratio 600 MHz / 50 MHz
    parameter int NC_FRAC  = 0
) (
    input  logic ck, rst_n,
    output logic fb, out, req
);
    // ---- fb-domain logic, the product RTL
    logic [4:0] ndiv;
    loop_logic #(.P(P), .NC_INT(NC_INT), .NC_FRAC(NC_FRAC), .FCW_INT(FCW_INT),
                 .FCW_FRAC(FCW_FRAC), .MODE(2), .DSSC(1)) u_fb (
        .fb(fb), .rst_n(rst_n), .ndiv(ndiv), .req(req));

    // ---- divider: new length loaded at the edge that starts a cycle, P words deep
    logic [4:0] pipe [0:7];
    logic [4:0] len, cnt, word;
    assign word = (ndiv < 4) ? 5'd4 : ndiv;     // codes below 4 read as 4
    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            cnt <= 0; fb <= 0; len <= 5'(FCW_INT);
            for (int i = 0; i < 8; i++) pipe[i] <= 5'(FCW_INT);
        end else if (cnt == len - 1) begin
            cnt <= 0; fb <= 1;
            pipe[0] <= word;
            for (int i = 1; i < 8; i++) pipe[i] <= pipe[i-1];
            len <= (P == 1) ? word : pipe[(P >= 2) ? P - 2 : 0];
        end else begin
            cnt <= cnt + 1;
            if (cnt == 1) fb <= 0;       // fb high for two ck cycles
        end

    // ---- selector: request toggle synchronised on ck, one ck pulse masked per request
    logic [1:0] rs;
    logic ack, mask;
    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) rs <= 0; else rs <= {rs[0], req};
    always_ff @(negedge ck or negedge rst_n)
        if (!rst_n) begin ack <= 0; mask <= 1; end
        else if (!mask) mask <= 1;
        else if (rs[1] != ack) begin mask <= 0; ack <= ~ack; end
    assign out = ck & mask;
endmodule
