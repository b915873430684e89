module sar_logic_cosim (
  input  logic [3:0]  in,
  output logic [49:0] out
);

  sar_logic core (
    .q           (in[0]),
    .rdy         (in[1]),
    .smp         (in[2]),
    .pd          (in[3]),
    .ctrl_p      (out[17:0]),
    .ctrl_n      (out[35:18]),
    .long_settle (out[36]),
    .done        (out[37]),
    .d           (out[47:38]),
    .dready      (out[48]),
    .ack         (out[49])
  );

endmodule
