// Controller vectors for ngspice
`timescale 1ns/1ps

module controller_cosim (
    input  logic [27:0] pins_in,
    output logic [26:0] pins_out,
    output logic [11:0] switches
);

    // The first port of the d_cosim instance is the most significant bit of each vector.
    // ngspice's Icarus shim passes one 32-bit word a port, so the outputs take two vectors.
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
        .code        (pins_out[26:17]),
        .fine        (pins_out[16:14]),
        .done        (pins_out[13]),
        .cal_done    (pins_out[12]),
        .offset_x    (pins_out[11:6]),
        .ref_x       (pins_out[5:0]),
        .sel_in_n    (switches[11]),
        .sel_mid     (switches[10]),
        .sel_gain    (switches[9]),
        .c0p         (switches[8]),
        .c1p         (switches[7]),
        .c0n         (switches[6]),
        .ra_amp1     (switches[5]),
        .rb_smp1     (switches[4]),
        .ra_smpr2    (switches[3]),
        .rb_amp2     (switches[2]),
        .amp_r       (switches[1]),
        .run_p       (switches[0])
    );

endmodule
