// ----------------------------------------------------------------------------
// fb_window.sv  settle, then count fb over a clk_ref4 window
// ----------------------------------------------------------------------------
module fb_window
  import azote_pkg::*;
(
  input  logic                   clk_ref4,
  input  logic                   rst_n,
  input  logic [COUNT_WIDTH-1:0] count_gray,
  input  logic                   start,
  input  logic [TIMER_WIDTH-1:0] settle,
  input  logic [TIMER_WIDTH-1:0] length,
  output logic                   done,
  output logic [COUNT_WIDTH-1:0] count
);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

  phase_t                 phase;
  logic [COUNT_WIDTH-1:0] gray_sync;
  logic [COUNT_WIDTH-1:0] binary;
  logic [COUNT_WIDTH-1:0] base;
  logic [TIMER_WIDTH-1:0] timer;

  // --------------------------------------------------------------------------
  // Gray crossing
  // --------------------------------------------------------------------------
  sync2 #(.WIDTH(COUNT_WIDTH)) u_sync (
    .clk   (clk_ref4),
    .rst_n (rst_n),
    .in    (count_gray),
    .out   (gray_sync)
  );

  always_ff @(posedge clk_ref4 or negedge rst_n) begin
    if (!rst_n)
      binary <= '0;
    else
      for (int i = 0; i < COUNT_WIDTH; i++)
        binary[i] <= ^(gray_sync >> i);
  end

  // --------------------------------------------------------------------------
  // Settle and count
  // --------------------------------------------------------------------------
  always_ff @(posedge clk_ref4 or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      timer <= '0;
      base  <= '0;
      done  <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        phase <= SETTLE;
        timer <= settle;
      end else begin
        case (phase)
          SETTLE:
            if (timer == '0) begin
              phase <= COUNT;
              base  <= binary;
              timer <= length - 1'b1;
            end else begin
              timer <= timer - 1'b1;
            end

          COUNT:
            if (timer == '0) begin
              phase <= IDLE;
              done  <= 1'b1;
              count <= binary - base;
            end else begin
              timer <= timer - 1'b1;
            end

          default: ;
        endcase
      end
    end
  end

endmodule
