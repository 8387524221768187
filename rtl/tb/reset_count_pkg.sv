// ==============================================================================
// reset_count_pkg.sv                      unknown-bit masks for the reset test
// ==============================================================================

package reset_count_pkg;

  localparam int unsigned MaskWidth = 1024;

  function automatic logic [MaskWidth-1:0] unknown_mask(input logic [MaskWidth-1:0] value);
    logic [MaskWidth-1:0] mask;
    for (int i = 0; i < MaskWidth; i++) mask[i] = $isunknown(value[i]);
    return mask;
  endfunction

  function automatic int unsigned count_ones(input logic [MaskWidth-1:0] mask);
    int unsigned count;
    count = 0;
    for (int i = 0; i < MaskWidth; i++) count += (mask[i] === 1'b1);
    return count;
  endfunction

endpackage
