// cal_ctrl: start-up trim of the five breakpoint cells by successive approximation.
//
// After reset every code is 16, sel is 0 and done is 0. On the first clock cell 1 is selected (its
// reference R_1 steered to the input); after a settle of 16 clocks the cell's code is searched from
// bit 4 down to bit 0. A trial bit is held for 8 clocks and then kept only if the registered sign
// of the selected cell is a definite 1 (its threshold still below the reference); on a 0 or an
// unknown sign it is cleared. The reset value 16 = 5'b10000 is the first trial of every cell.
// Then cells 2 to 5 the same way, then sel 0 and done 1, and every register holds its value.
// One cell takes 16 + 5*8 = 56 clocks; the whole search 1 + 5*56 = 281 clocks (281 us at 1 MHz).
`timescale 1ns / 1ns

module cal_ctrl (
  input  logic        clk,    // 1 MHz from the bench
  input  logic        rst_n,  // active-low, asynchronous
  input  logic [4:0]  sign,   // sign[k]: cell k+1 comparator, high when the reference exceeds the threshold
  output logic [24:0] trim,   // trim[5k+4:5k]: 5-bit code of cell k+1 (MSB first), reset 16
  output logic [4:0]  sel,    // one-hot: reference R_{k+1} steered to the input; 0 when idle or done
  output logic        done    // high when all five codes are set
);

  localparam logic [4:0] CODE_RESET = 5'd16;          // E_c = E_nom at reset; also the first trial
  localparam logic [4:0] FIRST_WAIT = 5'd16 + 5'd8 - 5'd1; // settle 16 clocks, then 8 for bit 4
  localparam logic [4:0] NEXT_WAIT  = 5'd8 - 5'd1;    // 8 clocks from a trial code to its decision

  logic [4:0] sign_m;   // first sampling stage of the asynchronous comparator outputs
  logic [4:0] sign_q;   // second stage: the decision reads only this registered value
  logic [4:0] trial;    // one-hot: the bit on trial in the selected cell's code
  logic [4:0] timer;    // clocks left before the decision on the trial bit

  // Sign sampling, two stages; stopped once done so that nothing toggles after the search.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sign_m <= '0;
      sign_q <= '0;
    end else if (!done) begin
      sign_m <= sign;
      sign_q <= sign_m;
    end
  end

  // Search. The decision is written as "if (sign_q[k]) keep, else clear": an unknown sign_q[k]
  // takes the else branch in simulation, so an x never reaches a trim bit. The trim bit is never
  // assigned from sign_q itself.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim  <= {5{CODE_RESET}};
      sel   <= '0;
      done  <= 1'b0;
      trial <= 5'b10000;
      timer <= '0;
    end else if (!done) begin
      if (sel == 5'b00000) begin
        // first clock after reset: select cell 1; its code 16 is the trial of bit 4
        sel   <= 5'b00001;
        trial <= 5'b10000;
        timer <= FIRST_WAIT;
      end else if (timer != 5'd0) begin
        timer <= timer - 5'd1;
      end else begin
        for (int k = 0; k < 5; k++) begin
          if (sel[k]) begin
            if (sign_q[k])
              trim[5*k +: 5] <= trim[5*k +: 5] | (trial >> 1);             // keep, set the next trial
            else
              trim[5*k +: 5] <= (trim[5*k +: 5] & ~trial) | (trial >> 1);  // clear, set the next trial
          end
        end
        if (trial[0]) begin
          // last bit of this cell decided: next cell, or done after cell 5
          sel   <= sel << 1;
          done  <= sel[4];
          trial <= 5'b10000;
          timer <= FIRST_WAIT;
        end else begin
          trial <= trial >> 1;
          timer <= NEXT_WAIT;
        end
      end
    end
  end

endmodule
