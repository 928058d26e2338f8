// Prescaler and program counters: N = 10 + s ring cycles a division, s taken at terminal count.
`timescale 1ns/1fs

module model_divider;
  real edge_phase;                            // ring phase of the next divided edge
  int  modulus;                               // N of the division in progress
  int  next_modulus;                          // N taken at the last terminal count
  int  divisions = 0;

  task automatic start(input int s_code, input real offset);
    assert (s_code <= 4) else $fatal(1, "s = %0d is outside 0 to 4", s_code);
    modulus = 10 + s_code;
    next_modulus = modulus;
    edge_phase = modulus - offset;
  endtask

  // A division ends: the next one runs with the modulus taken at the last terminal count.
  task automatic divide;
    modulus = next_modulus;
    edge_phase += modulus;
    divisions++;
  endtask

  task automatic terminal_count(input logic [2:0] s_code);
    if ($isunknown(s_code)) return;
    assert (s_code <= 4) else $fatal(1, "s = %0d is outside 0 to 4 at terminal count", s_code);
    next_modulus = 10 + s_code;
  endtask

  // div_clk is high for the first two prescaler cycles, three ring cycles each when swallowing.
  function automatic int high_cycles(input int n);
    return (n >= 11 ? 3 : 2) + (n >= 12 ? 3 : 2);
  endfunction
endmodule
