// ---------------------------------------------------------------------------
// testmode_seq.sv  sequencer with one input and one output vector
// ---------------------------------------------------------------------------
// vlnggen reorders the ports of the module that it wraps, so d_cosim sees the
// sequencer through two vectors whose bit order the deck states, most
// significant bit first in the d_cosim instance.
module testmode_seq (
    input  logic [5:0] pins,
    output logic [4:0] drive
);

    reapia_seq sequencer (
        .clk    (pins[0]),
        .en     (pins[1]),
        .test   (pins[2]),
        .gin    (pins[5:3]),
        .gout   (drive[2:0]),
        .lsel   (drive[3]),
        .strobe (drive[4])
    );

endmodule
