// ---------------------------------------------------------------------------
//  unknown_outputs.svh   X and Z bits seen on vt_ctrl's outputs
// ---------------------------------------------------------------------------

// Sampled mid-cycle once reset has reached the outputs. The including bench
// has vt_ctrl's output nets and clk_ref, and prints $countones(unknown_mask).
logic [18:0] outputs, unknown_mask = '0;
logic        watching = 1'b0;

assign outputs = {code, cal_done, count, count_valid, atest_en, ctest_en};

initial #60 watching = 1'b1;

always @(negedge clk_ref)
  if (watching)
    for (int i = 0; i < 19; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_mask[i] = 1'b1;
