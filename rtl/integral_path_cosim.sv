`timescale 1ps / 1ps

module integral_path_cosim (
    input  wire [16:0] pins_in,
    output wire [7:0]  pins_out
);

    integral_path core (
        .ref_clk  (pins_in[16]),
        .rstb     (pins_in[15]),
        .early    (pins_in[14]),
        .late     (pins_in[13]),
        .enable   (pins_in[12]),
        .load     (pins_in[11]),
        .dead_zone(pins_in[10:7]),
        .fine_init(pins_in[6:0]),
        .fine     (pins_out[7:1]),
        .near_end (pins_out[0])
    );

endmodule
