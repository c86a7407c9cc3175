`timescale 1ns / 1ps

module megmira_reset_tb;
  import checks::*;

  localparam int WIDTH = 28;

  logic       clk = 1'b0;
  logic       running = 1'b0;
  logic       rst_n, bist_en, test_en, test_route;
  logic [2:0] test_sel;
  logic       cmp_src_lo, cmp_src_hi, cmp_snk_lo, cmp_snk_hi;
  logic [7:0] lane, padg, senseg;
  logic       snspad_snk, snspad_src, bist_done, bist_so;

  always #50 clk = running ? ~clk : 1'b0;

  megmira_seq sequencer (.*);

  logic [WIDTH-1:0] outputs, unknown;
  logic             judging = 1'b0;
  int               samples = 0;
  logic [31:0]      lfsr = 32'h1d87_2f35;

  assign outputs = {lane, padg, senseg, snspad_snk, snspad_src, bist_done, bist_so};

  function automatic logic four_state(logic [1:0] pick, logic bit_value);
    case (pick)
      2'd0: return 1'bx;
      2'd1: return 1'bz;
      default: return bit_value;
    endcase
  endfunction

  function automatic logic step();
    lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
    return lfsr[0];
  endfunction

  // every input unknown, floating or toggling
  task automatic scramble();
    bist_en = four_state({step(), step()}, step());
    test_en = four_state({step(), step()}, step());
    test_route = four_state({step(), step()}, step());
    for (int k = 0; k < 3; k++) test_sel[k] = four_state({step(), step()}, step());
    cmp_src_lo = four_state({step(), step()}, step());
    cmp_src_hi = four_state({step(), step()}, step());
    cmp_snk_lo = four_state({step(), step()}, step());
    cmp_snk_hi = four_state({step(), step()}, step());
  endtask

  // known but changing inputs after release
  task automatic drive(logic run_bist);
    bist_en = run_bist;
    test_en = step();
    test_route = step();
    test_sel = {step(), step(), step()};
    {cmp_src_lo, cmp_src_hi, cmp_snk_lo, cmp_snk_hi} = {step(), step(), step(), step()};
  endtask

  // an output bit counts once, however often it is unknown after release
  always @(negedge clk) begin
    if (judging) begin
      logic [WIDTH-1:0] now;
      now = WIDTH'(unknown_mask(64'(outputs)));
      samples++;
      if (now & ~unknown) $display("  outputs %b unknown at %0t", now & ~unknown, $time);
      unknown |= now;
    end
  end

  task automatic run_after_release(logic run_bist, int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #20 drive(run_bist);
    end
  endtask

  initial begin
    unknown = '0;

    // unknown reset and inputs before reset, clock stopped so that every
    // register is still unknown when reset arrives; a running clock would
    // let Icarus take the else branch of "if (!rst_n)" and fill them
    rst_n = 1'bx;
    repeat (40) #17 scramble();

    // reset asserted while the inputs keep moving, released in the low half of a cycle
    for (int pass = 0; pass < 4; pass++) begin
      #13 rst_n = 1'b0;
      running = 1'b1;
      repeat (30) #23 scramble();
      @(negedge clk);
      drive(pass[0]);
      rst_n = 1'b1;
      judging = 1'b1;
      run_after_release(pass[0], 150);
      judging = 1'b0;
    end

    if (samples < 4 * 140) begin
      $display("FAIL  %0d samples after release", samples);
      $finish;
    end
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
