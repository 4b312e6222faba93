module khaki_band_top (in, out, code0, code1, code2, code3, range, sample, quiet, watch,
                       level0, level1, detect, iref, vdd, vss);
    input in, code0, code1, code2, code3, range, sample, quiet, watch, level0, level1, iref;
    output out, detect;
    inout vdd, vss;

    khaki_band U (
        .in(in), .out(out), .code0(code0), .code1(code1), .code2(code2), .code3(code3),
        .range(range), .sample(sample), .quiet(quiet), .watch(watch), .level0(level0),
        .level1(level1), .detect(detect), .iref(iref), .vdd(vdd), .vss(vss)
    );
endmodule
