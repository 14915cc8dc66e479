// Successive-approximation search of the OTA offset trim code.
`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       cal,
    output logic       hold,
    output logic       round,
    output logic       done
);

  typedef enum logic [1:0] {ENTER, TRIAL, LEAVE, FINISHED} state_t;

  state_t     state;
  logic [2:0] step;   // cycle within the entry, trial or exit
  logic [4:0] probe;  // trim bit under trial, one-hot
  logic       decision;  // cmp at the last phi1 rise

  // COMPARATOR CAPTURE
  // cmp goes straight into its own flop with nothing before its input, and the trim code uses
  // it one cycle later. The comparator resolves after the phi2 fall, as little as 0.3 ns before
  // this edge at ss_cold, which leaves no time for the decode gates. A synchronizer would add
  // a cycle to every trial, so there is none.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) decision <= 1'b0;
    else decision <= cmp;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= ENTER;
      step  <= '0;
      probe <= 5'b10000;
      trim  <= 5'b10000;
      cal   <= 1'b1;
      hold  <= 1'b1;
      round <= 1'b1;
      done  <= 1'b0;
    end else begin
      case (state)

        // ENTRY
        ENTER: begin
          step <= step + 3'd1;
          if (step == 3'd1) begin
            state <= TRIAL;
            step  <= '0;
          end
        end

        // TRIALS
        // The strobe closing the fourth integrating cycle is captured at step 4
        // and acted on at step 5.
        TRIAL: begin
          step <= step + 3'd1;
          case (step)
            3'd0: hold <= 1'b0;
            3'd4: hold <= 1'b1;
            3'd5: begin
              step  <= '0;
              probe <= probe >> 1;
              // Keep the bit while outp stays above outm, because a higher
              // code pulls outp - outm down.
              trim  <= (decision ? trim : trim & ~probe) | (probe >> 1);
              if (probe[0]) state <= LEAVE;
            end
            default: ;
          endcase
        end

        // EXIT
        LEAVE: begin
          step <= step + 3'd1;
          if (step == 3'd1) begin
            state <= FINISHED;
            cal   <= 1'b0;
            hold  <= 1'b0;
            round <= 1'b0;
            done  <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
