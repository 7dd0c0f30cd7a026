// flam_mash testbench, which runs a case file and writes d after every edge
`timescale 1ns / 1ps

module flam_mash_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        apply = 1'b0;
    logic        frac = 1'b0;
    logic [4:0]  n = '0;
    logic [19:0] k = '0;
    logic [20:0] m = '0;
    logic [4:0]  d;

    flam_mash dut (.clk, .rst_n, .apply, .frac, .n, .k, .m, .d);

    always #2 clk = ~clk;

    string  case_path, out_path, line;
    integer cases, out, fields, edges;
    integer n_value, frac_value, k_value, m_value, cycles;

    // One line a case: N frac K M cycles. The setting is applied at one edge and the
    // inputs are then scrambled, since flam_mash must ignore them until the next apply.
    initial begin
        if (!$value$plusargs("cases=%s", case_path))
            $fatal(1, "no +cases=FILE");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "no +out=FILE");
        cases = $fopen(case_path, "r");
        if (cases == 0)
            $fatal(1, "can't open %s", case_path);
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "can't open %s", out_path);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        edges = 0;

        while ($fgets(line, cases)) begin
            if (line.len() > 1 && line.substr(0, 0) != "#") begin
                fields = $sscanf(line, "%d %d %d %d %d", n_value, frac_value, k_value, m_value,
                                 cycles);
                if (fields != 5)
                    $fatal(1, "can't read case line: %s", line);

                apply = 1'b1;
                frac = frac_value[0];
                n = n_value[4:0];
                k = k_value[19:0];
                m = m_value[20:0];
                @(negedge clk);
                $fdisplay(out, "%0d", d);
                apply = 1'b0;
                frac = ~frac;
                n = ~n;
                k = ~k;
                m = ~m;
                repeat (cycles) begin
                    @(negedge clk);
                    $fdisplay(out, "%0d", d);
                end
                edges = edges + 1 + cycles;
            end
        end

        $fdisplay(out, "end %0d", edges);
        $fclose(out);
        $finish;
    end

endmodule
