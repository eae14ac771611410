// Sequencer output clamps

// Map each clamp bit onto an AND cell with the switched-off signal on A
// The cell's B input cuts its NMOS stack, so a floating A draws no current; an inverter in front of
// A, as logic optimisation would place it, would conduct while the sequencer's supply is off.
(* techmap_celltype = "$and" *)
module isolation_and #(
    parameter A_SIGNED = 0,
    parameter B_SIGNED = 0,
    parameter A_WIDTH  = 1,
    parameter B_WIDTH  = 1,
    parameter Y_WIDTH  = 1
) (
    input  [A_WIDTH-1:0] A,
    input  [B_WIDTH-1:0] B,
    output [Y_WIDTH-1:0] Y
);

  wire _TECHMAP_FAIL_ = A_WIDTH != Y_WIDTH || B_WIDTH != Y_WIDTH;

  genvar i;
  generate
    for (i = 0; i < Y_WIDTH; i = i + 1) begin : clamp
      sg13g2_and2_1 cell (
          .A(A[i]),
          .B(B[i]),
          .X(Y[i])
      );
    end
  endgenerate

endmodule
