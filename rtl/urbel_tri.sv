// Triangle profile of the spread: the ratio offset above the carrier, one step a fb cycle.
`timescale 1ns / 1ps

module urbel_tri (
  input  logic        fb,
  input  logic        rst_n,
  input  logic        run,       // spread requested in MASH mode; seen only at the minimum
  input  logic        stop,      // back to the minimum at once
  input  logic [23:0] step,      // 2^-24 units per fb cycle; taken at the minimum
  input  logic [11:0] half,      // fb cycles per half triangle; taken at the minimum
  output logic [24:0] offset,
  output logic [1:0]  dir,       // 2'b01 rising, 2'b11 falling, 2'b00 at the minimum
  output logic        at_min
);

  localparam logic [1:0] FLAT = 2'b00;
  localparam logic [1:0] RISE = 2'b01;
  localparam logic [1:0] FALL = 2'b11;

  logic [23:0] step_held;
  logic [11:0] half_held;
  logic [11:0] count;

  // One period is 2*half cycles: the minimum, half rising steps to the peak, half - 1 falling.
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      offset    <= '0;
      dir       <= FLAT;
      at_min    <= 1'b1;
      count     <= '0;
      step_held <= '0;
      half_held <= '0;
    end else if (stop) begin
      offset <= '0;
      dir    <= FLAT;
      at_min <= 1'b1;
      count  <= '0;
    end else begin
      case (dir)
        RISE: begin
          if (count == 12'd0) begin
            offset <= offset - 25'(step_held);
            count  <= half_held - 12'd2;
            dir    <= (half_held == 12'd1) ? FLAT : FALL;
            at_min <= (half_held == 12'd1);
          end else begin
            offset <= offset + 25'(step_held);
            count  <= count - 12'd1;
          end
        end
        FALL: begin
          offset <= offset - 25'(step_held);
          count  <= count - 12'd1;
          if (count == 12'd0) begin
            dir    <= FLAT;
            at_min <= 1'b1;
          end
        end
        default: begin
          if (run && step != '0 && half != '0) begin
            step_held <= step;
            half_held <= half;
            offset    <= 25'(step);
            count     <= half - 12'd1;
            dir       <= RISE;
            at_min    <= 1'b0;
          end
        end
      endcase
    end
  end

endmodule
