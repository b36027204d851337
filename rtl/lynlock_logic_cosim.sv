`timescale 1ps / 1ps

module lynlock_logic_cosim (
    input  wire [16:0] pins_in,
    output wire [30:0] pins_out
);

    lynlock_logic core (
        .ref_clk  (pins_in[16]),
        .rstb     (pins_in[15]),
        .fb       (pins_in[14]),
        .early    (pins_in[13]),
        .late     (pins_in[12]),
        .reg_write(pins_in[11]),
        .reg_addr (pins_in[10:8]),
        .reg_wdata(pins_in[7:0]),
        .reg_rdata(pins_out[30:23]),
        .band     (pins_out[22:20]),
        .fine     (pins_out[19:13]),
        .nsel     (pins_out[12:10]),
        .trim     (pins_out[9:7]),
        .inj_en   (pins_out[6]),
        .park     (pins_out[5]),
        .preset   (pins_out[4]),
        .div_rstb (pins_out[3]),
        .lock     (pins_out[2]),
        .cal_fail (pins_out[1]),
        .fallback (pins_out[0])
    );

endmodule
