// Reads of the column model for the model bench and the model records
`timescale 1ns / 1ps

module tb_model;

    real  col = 1.6;
    real  vcm = 0.5;
    logic rst = 1'b1;
    logic amp = 1'b0;
    logic hold = 1'b0;
    logic sclk = 1'b0;
    logic sdi = 1'b0;
    logic load = 1'b0;
    logic reset = 1'b0;
    logic sdo;
    real  vo;
    real  out;

    enna_column column (
        .col(col), .vcm(vcm), .rst(rst), .amp(amp), .hold(hold),
        .sclk(sclk), .sdi(sdi), .load(load), .reset(reset), .sdo(sdo), .vo(vo), .out(out)
    );

    // gain code of a mode, 00 for gain 1, 01 for gain 4 and 10 for gain 8
    function automatic logic [1:0] gain_code(input int gain);
        case (gain)
            1: return 2'b00;
            4: return 2'b01;
            8: return 2'b10;
            default: $fatal(1, "tb_model: gain %0d is not a mode", gain);
        endcase
    endfunction

    // serial load of the register's gain and the code, MSB first, 100 ns a bit, then one sclk edge
    // with load high
    int register_gain;

    task automatic load_code(input int code);
        logic [6:0] word;
        word = {gain_code(register_gain), 5'(code)};
        for (int bit_index = 6; bit_index >= 0; bit_index--) begin
            sdi = word[bit_index];
            #50 sclk = 1'b1;
            #50 sclk = 1'b0;
        end
        load = 1'b1;
        #50 sclk = 1'b1;
        #50 sclk = 1'b0;
        load = 1'b0;
    endtask

    // one 4 us read as read_clocks.spice times it; the column moves by signal during the transfer
    task automatic read_frame(input real reset_level, input real signal, output real held);
        col = reset_level;
        rst = 1'b1;
        #1000 rst = 1'b0;
        #20 amp = 1'b1;
        #80;
        for (int k = 1; k <= 10; k++)
            #30 col = reset_level - signal * k / 10.0;
        #600 hold = 1'b1;
        #1600 hold = 1'b0;
        #50 held = out;
        #50 amp = 1'b0;
        #300;
    endtask

    function automatic real required_real(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "tb_model: +%s is missing", name);
        return value;
    endfunction

    function automatic int required_int(input string name);
        int value;
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "tb_model: +%s is missing", name);
        return value;
    endfunction

    string mode;
    string path;
    int    record;
    int    samples;
    real   held;
    real   reset_level;
    real   full_signal;
    int    points;
    int    frames;
    int    sample;
    int    sample_file;
    real   offset;
    real   step;
    real   half_step;

    initial begin
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "tb_model: +mode is missing");
        vcm = required_real("vcm_v");
        reset_level = required_real("col_rst_v");

        // The register is loaded with the mode of the parameters unless +register_gain says
        // otherwise.
        register_gain = required_int("gain");
        if ($value$plusargs("register_gain=%d", register_gain))
            $display("register gain %0d", register_gain);

        reset = 1'b1;
        #100 reset = 1'b0;
        #100;

        // zero and full-scale read at code 16, loaded through the register
        if (mode == "read") begin
            full_signal = reset_level - required_real("col_sig_v");
            load_code(16);
            read_frame(reset_level, 0.0, held);
            $display("zero_out_v = %.9f", held);
            read_frame(reset_level, full_signal, held);
            $display("full_out_v = %.9f", held);
        end

        // linearity ramp from 0 to the full signal
        else if (mode == "ramp") begin
            points = required_int("points");
            full_signal = required_real("full_signal_v");
            load_code(16);
            for (int k = 0; k < points; k++) begin
                read_frame(reset_level, full_signal * k / (points - 1), held);
                $display("ramp %0d signal_v = %.9f out_v = %.9f", k, full_signal * k / (points - 1), held);
            end
        end

        // shorted-input frames at one code
        else if (mode == "frames") begin
            frames = required_int("frames");
            load_code(required_int("code"));
            for (int k = 0; k < frames; k++) begin
                read_frame(reset_level, 0.0, held);
                $display("frame %0d out_v = %.9f", k, held);
            end
        end

        // shorted-input frames at every code for each mismatch sample of +samples
        else if (mode == "trim") begin
            frames = required_int("frames");
            sample = 0;
            if (!$value$plusargs("samples=%s", path))
                $fatal(1, "tb_model: +samples is missing");
            sample_file = $fopen(path, "r");
            if (sample_file == 0)
                $fatal(1, "tb_model: cannot read %s", path);
            if (!$value$plusargs("record=%s", path))
                $fatal(1, "tb_model: +record is missing");
            record = $fopen(path, "w");
            if (record == 0)
                $fatal(1, "tb_model: cannot write %s", path);
            while ($fscanf(sample_file, "%f %f %f", offset, step, half_step) == 3) begin
                column.offset_mv = offset;
                column.step_mv = step;
                column.half_step_mv = half_step;
                for (int code = 0; code < 32; code++) begin
                    load_code(code);
                    for (int k = 0; k < frames; k++) begin
                        read_frame(reset_level, 0.0, held);
                        $fdisplay(record, "%0d %0d %.9f", sample, code, held - vcm);
                    end
                end
                sample++;
            end
            $fclose(record);
            $display("samples = %0d", sample);
        end

        else
            $fatal(1, "tb_model: unknown mode %s", mode);

        $finish;
    end

endmodule
