//==============================================================================
// seq.sv    Production-test sequencer of the output array
//==============================================================================
`timescale 1ns / 1ps

module seq #(
    parameter int unsigned SETTLE    = 12,  // clocks from a cell's enable to its first strobe
    parameter int unsigned SETTLE_TM = 30,  // cell 0: entering test mode moves the rail too
    parameter int unsigned GAP       = 2    // clocks between a cell's two strobes
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       win_hi,
    input  logic       win_lo,
    output logic       tm,
    output logic       strobe,
    output logic [7:0] en,
    output logic       sdo,
    output logic       done
);

  //----------------------------------------------------------------------------
  // State
  //----------------------------------------------------------------------------
  typedef enum logic [2:0] {
    S_IDLE  = 3'd0,
    S_WAIT  = 3'd1,
    S_STBHI = 3'd2,
    S_STBLO = 3'd3,
    S_READ  = 3'd4,
    S_SHIFT = 3'd5
  } state_t;

  localparam int CW = 8;  // settle counts up to 255 clocks

  state_t        state;
  logic [CW-1:0] cnt;
  logic [2:0]    k;        // cell under test
  logic          second;   // second sample of the cell
  logic          pass;     // first sample inside the window
  logic [7:0]    word;
  logic [9:0]    frame;    // start bit, word and odd parity, LSB first
  logic [3:0]    nbits;    // frame bits left, then the stop bit
  logic          start_s1, start_s2, start_d;

  wire in_win    = win_lo & ~win_hi;
  wire start_evt = start_s2 & ~start_d;
  wire [7:0] word_next = word | ({7'd0, pass & in_win} << k);

  //----------------------------------------------------------------------------
  // Start synchroniser
  //----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_s1 <= 1'b0;
      start_s2 <= 1'b0;
      start_d  <= 1'b0;
    end else begin
      start_s1 <= start;
      start_s2 <= start_s1;
      start_d  <= start_s2;
    end
  end

  //----------------------------------------------------------------------------
  // Sequence
  //----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= S_IDLE;
      cnt    <= '0;
      k      <= 3'd0;
      second <= 1'b0;
      pass   <= 1'b0;
      word   <= 8'h00;
      frame  <= 10'd0;
      nbits  <= 4'd0;
      tm     <= 1'b0;
      strobe <= 1'b0;
      en     <= 8'hFF;
      sdo    <= 1'b0;
      done   <= 1'b0;
    end else begin
      case (state)
        S_IDLE: begin
          tm     <= 1'b0;
          en     <= 8'hFF;
          strobe <= 1'b0;
          sdo    <= 1'b0;
          if (start_evt) begin
            done   <= 1'b0;
            tm     <= 1'b1;
            en     <= 8'h01;
            k      <= 3'd0;
            word   <= 8'h00;
            second <= 1'b0;
            cnt    <= CW'(SETTLE_TM);
            state  <= S_WAIT;
          end
        end
        S_WAIT: begin
          if (cnt != '0) begin
            cnt <= cnt - 1'b1;
          end else begin
            strobe <= 1'b1;
            state  <= S_STBHI;
          end
        end
        S_STBHI: begin
          strobe <= 1'b0;
          state  <= S_STBLO;
        end
        // The comparator flip-flops take strobe on its rising edge. Their
        // outputs are read a full clock later, for the level shift, the top's
        // inverters and the d_cosim bridges.
        S_STBLO: begin
          state <= S_READ;
        end
        S_READ: begin
          if (!second) begin
            pass   <= in_win;
            second <= 1'b1;
            cnt    <= CW'(GAP);
            state  <= S_WAIT;
          end else begin
            word   <= word_next;
            second <= 1'b0;
            if (k == 3'd7) begin
              tm    <= 1'b0;
              en    <= 8'hFF;
              frame <= {~^word_next, word_next, 1'b1};
              nbits <= 4'd10;
              state <= S_SHIFT;
            end else begin
              k     <= k + 1'b1;
              en    <= 8'h01 << (k + 1'b1);
              cnt   <= CW'(SETTLE);
              state <= S_WAIT;
            end
          end
        end
        S_SHIFT: begin
          if (nbits != 4'd0) begin
            sdo   <= frame[0];
            frame <= frame >> 1;
            nbits <= nbits - 1'b1;
          end else begin
            sdo   <= 1'b0;  // stop bit
            done  <= 1'b1;
            state <= S_IDLE;
          end
        end
        default: state <= S_IDLE;
      endcase
    end
  end

endmodule
