`timescale 1ns / 1ps

// the overlap of a gate that opens is counted from the later closing of it
// and of another gate of its output still closed; with no such gate it is 0
module gate_overlap #(
    parameter int OUTPUTS = 8
) (
    input logic               clk,
    input logic [OUTPUTS-1:0] lane,
    input logic [OUTPUTS-1:0] pad,
    input logic [OUTPUTS-1:0] sense,
    input logic [OUTPUTS-1:0] excluded
);

  realtime    period = 0.0;
  realtime    last_rise = -1.0;
  realtime    shortest = 0.0;
  int         changes = 0;
  int         unknown = 0;

  realtime    closed_since [OUTPUTS][3];
  realtime    opened_at [OUTPUTS][3];
  logic [2:0] level [OUTPUTS];
  logic [2:0] pending [OUTPUTS];
  logic [2:0] ignored [OUTPUTS];

  initial begin
    for (int k = 0; k < OUTPUTS; k++) begin
      level[k] = 3'b000;
      pending[k] = 3'b000;
      ignored[k] = 3'b000;
      for (int gate = 0; gate < 3; gate++) begin
        closed_since[k][gate] = 0.0;
        opened_at[k][gate] = 0.0;
      end
    end
  end

  always @(posedge clk) begin
    if (last_rise >= 0.0) period = $realtime - last_rise;
    last_rise = $realtime;
  end

  // gate edges, each with its own time; an unknown gate reads as open here
  // and is counted at the falling clock edge
  task automatic follow();
    for (int k = 0; k < OUTPUTS; k++) begin
      logic [2:0] now;
      now = {sense[k] === 1'b1, pad[k] === 1'b1, lane[k] === 1'b1};
      for (int gate = 0; gate < 3; gate++) begin
        if (now[gate] && !level[k][gate]) closed_since[k][gate] = $realtime;
        if (!now[gate] && level[k][gate]) begin
          opened_at[k][gate] = $realtime;
          pending[k][gate] = 1'b1;
          ignored[k][gate] = excluded[k] !== 1'b0;
        end
      end
      level[k] = now;
    end
  endtask

  // the gates' first values can be set before this process waits on them,
  // so they are also read once at the end of time zero
  initial #0 follow();

  always @(lane, pad, sense) follow();

  // every opening judged half a cycle later, once its edge has settled
  always @(negedge clk) begin
    for (int k = 0; k < OUTPUTS; k++) begin
      logic [2:0] gates;

      // Icarus 13 misreads $isunknown of a concatenation of indexed bits,
      // so the gates go through a variable first
      gates = {sense[k], pad[k], lane[k]};
      if ($isunknown(gates) && excluded[k] === 1'b0) begin
        unknown++;
        $display("  %m: output %0d gates unknown at %0t", k, $time);
      end
      for (int gate = 0; gate < 3; gate++) begin
        if (pending[k][gate] && !ignored[k][gate]) begin
          realtime opened, together;
          opened = opened_at[k][gate];
          together = 0.0;
          for (int other = 0; other < 3; other++) begin
            if (other != gate && closed_since[k][other] <= opened
                && (level[k][other] || opened_at[k][other] > opened)) begin
              realtime start;
              start = closed_since[k][other] > closed_since[k][gate] ? closed_since[k][other] : closed_since[k][gate];
              if (opened - start > together) together = opened - start;
            end
          end
          if (changes == 0 || together < shortest) shortest = together;
          changes++;
        end
        pending[k][gate] = 1'b0;
      end
    end
  end

  // whole cycles, rounded down; 0 once any gate was unknown
  function automatic int cycles();
    if (unknown > 0 || period <= 0.0) return 0;
    return $rtoi(shortest / period + 1e-9);
  endfunction

  // no figure without a measured change, so that a bench that made none fails
  task automatic report();
    if (changes > 0) $display("overlap_cycles = %0d", cycles());
    else $display("  %m: no gate opened outside the excluded times");
  endtask

endmodule
