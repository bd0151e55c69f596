// Controller vectors for ngspice
`timescale 1ns/1ps

module controller_cosim (
    input  logic [27:0] pins_in,
    output logic [38:0] pins_out
);

    // The first port of the d_cosim instance is the most significant bit of each vector.
    controller core (
        .clk         (pins_in[27]),
        .reset_n     (pins_in[26]),
        .start       (pins_in[25]),
        .cal         (pins_in[24]),
        .cal_sel     (pins_in[23:22]),
        .trim_offset (pins_in[21:16]),
        .trim_ref    (pins_in[15:10]),
        .trim_load   (pins_in[9]),
        .flash       (pins_in[8:3]),
        .rsd_hi      (pins_in[2]),
        .rsd_lo      (pins_in[1]),
        .final_q     (pins_in[0]),
        .code        (pins_out[38:29]),
        .fine        (pins_out[28:26]),
        .done        (pins_out[25]),
        .cal_done    (pins_out[24]),
        .offset_x    (pins_out[23:18]),
        .ref_x       (pins_out[17:12]),
        .sel_in_n    (pins_out[11]),
        .sel_mid     (pins_out[10]),
        .sel_gain    (pins_out[9]),
        .c0p         (pins_out[8]),
        .c1p         (pins_out[7]),
        .c0n         (pins_out[6]),
        .ra_amp1     (pins_out[5]),
        .rb_smp1     (pins_out[4]),
        .ra_smpr2    (pins_out[3]),
        .rb_amp2     (pins_out[2]),
        .amp_r       (pins_out[1]),
        .run_p       (pins_out[0])
    );

endmodule
