// udiv: sequential unsigned divider (restoring, one quotient bit a clock), q = floor(num / den).
// QW cycles after a start pulse, done pulses with q (QW bits). When the quotient does not fit in QW
// bits (num >= den << QW), or den = 0, q saturates to all ones. One compare and one subtract a
// cycle keep the combinational path short (DW + 1 bits).
// Method: the remainder starts at num >> QW (< den when the quotient fits), and each cycle shifts
// in the next lower numerator bit and subtracts den where it can, setting that quotient bit.
`timescale 1ns/1ps
module udiv #(
    parameter int NW = 32,   // numerator width
    parameter int DW = 12,   // denominator width
    parameter int QW = 18    // quotient width (NW > QW)
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic [NW-1:0] num,
    input  logic [DW-1:0] den,
    output logic          done,
    output logic [QW-1:0] q
);
    localparam int HW = NW - QW;     // numerator bits above the quotient's

    logic [DW:0]   rem;              // one guard bit for the shift
    logic [QW-1:0] low;              // numerator bits still to shift in, MSB first
    logic [DW-1:0] d;
    logic [$clog2(QW+1)-1:0] n;      // bits left
    logic          busy, sat;
    logic [DW:0]   trial;

    assign trial = {rem[DW-1:0], low[QW-1]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rem  <= '0;
            low  <= '0;
            d    <= '0;
            n    <= '0;
            busy <= 1'b0;
            sat  <= 1'b0;
            done <= 1'b0;
            q    <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                rem  <= (DW + 1)'(num[NW-1 -: HW]);
                low  <= num[QW-1:0];
                d    <= den;
                n    <= ($clog2(QW+1))'(QW);
                busy <= 1'b1;
                sat  <= (den == '0) || ((NW)'(num[NW-1 -: HW]) >= (NW)'(den));
                q    <= '0;
            end else if (busy) begin
                if (trial >= {1'b0, d}) begin
                    rem <= trial - {1'b0, d};
                    q   <= {q[QW-2:0], 1'b1};
                end else begin
                    rem <= trial;
                    q   <= {q[QW-2:0], 1'b0};
                end
                low <= {low[QW-2:0], 1'b0};
                n   <= n - 1'b1;
                if (n == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    if (sat) q <= '1;
                end
            end
        end
    end
endmodule
