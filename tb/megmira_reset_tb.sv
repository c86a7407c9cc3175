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

  // an output bit counts once, however often it is unknown in reset or after release
  task automatic judge();
    logic [WIDTH-1:0] now;
    now = WIDTH'(unknown_mask(64'(outputs)));
    samples++;
    if (now & ~unknown) $display("  outputs %b unknown at %0t", now & ~unknown, $time);
    unknown |= now;
  endtask

  always @(negedge clk) if (judging) judge();

  task automatic run_after_release(logic run_bist, int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #20 drive(run_bist);
    end
  endtask

  // reset asserted with the clock stopped, so that only the asynchronous
  // reset can make a register known; outputs judged while the inputs keep moving
  task automatic reset_stopped();
    running = 1'b0;
    #13 rst_n = 1'b0;
    repeat (30) begin
      #23 scramble();
      #1 judge();
    end
  endtask

  // release in the low half of a cycle, then the clock starts
  task automatic release_reset(logic run_bist);
    drive(run_bist);
    #7 rst_n = 1'b1;
    judging = 1'b1;
    #13 running = 1'b1;
  endtask

  initial begin
    unknown = '0;

    // unknown reset and inputs before reset, clock stopped so that every
    // register is still unknown when reset arrives; a running clock would
    // let Icarus take the else branch of "if (!rst_n)" and fill them
    rst_n = 1'bx;
    repeat (40) #17 scramble();

    // four resets from the unknown or a settled state, BIST_EN high and low
    for (int pass = 0; pass < 4; pass++) begin
      judging = 1'b0;
      reset_stopped();
      release_reset(pass[0]);
      run_after_release(pass[0], 150);
    end

    // a reset that lands in the middle of a self-test, with the clock running
    judging = 1'b0;
    running = 1'b0;
    reset_stopped();
    release_reset(1'b1);
    run_after_release(1'b1, 50);
    @(negedge clk);
    #11 rst_n = 1'b0;
    repeat (20) begin
      #23 scramble();
      #1 judge();
    end
    @(negedge clk);
    release_reset(1'b1);
    run_after_release(1'b1, 150);

    if (samples < 5 * 170) begin
      $display("FAIL  %0d samples in reset and after release", samples);
      $finish;
    end
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
