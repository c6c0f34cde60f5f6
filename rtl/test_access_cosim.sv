// test_access behind one input and one output vector for ngspice d_cosim
`timescale 1ns / 1ns

// d_cosim fills each vector MSB first, so its node lists read in the same
// order as these concatenations: [trim4 .. trim0 test_data reset_n test_clock]
// in and [test_mode trim_code4 .. trim_code0] out.
module test_access_cosim (
    input  logic [7:0] pins,
    output logic [5:0] state
);

    test_access access (
        .test_clock(pins[0]),
        .reset_n   (pins[1]),
        .test_data (pins[2]),
        .trim      (pins[7:3]),
        .trim_code (state[4:0]),
        .test_mode (state[5])
    );

endmodule
