// ls_model testbench for the model bench
`timescale 1ns/1ps

module ls_model_tb;

    real rail;
    logic clk = 1'b0;
    logic pd = 1'b0;
    logic seq_en = 1'b0;
    logic seq_track = 1'b0;
    logic test_sw = 1'b0;
    real out, tline;

    real period_ns = 100.0;
    real rise_ns = 0.25;
    real high_ns = 50.0;
    real step_ns = 0.1;
    real stop_ns = 1000.0;
    real sine_offset = 0.0;
    real sine_amp = 0.0;
    real sine_mhz = 0.0;
    string stim_path, samples_path;
    integer samples_fd;

    real pwl_t[$];
    real pwl_v[$];

    ls_model dut (
        .rail(rail), .clk(clk), .pd(pd), .seq_en(seq_en), .seq_track(seq_track),
        .test_sw(test_sw), .out(out), .tline(tline)
    );

    // Rail at time t: the PWL points, or the sine
    function automatic real rail_at(input real t);
        integer i;
        if (sine_mhz > 0.0)
            return sine_offset + sine_amp * $sin(2.0 * 3.14159265358979 * sine_mhz * 1e-3 * t);
        if (t <= pwl_t[0]) return pwl_v[0];
        for (i = 1; i < pwl_t.size(); i++)
            if (t <= pwl_t[i])
                return pwl_v[i-1] + (pwl_v[i] - pwl_v[i-1]) * (t - pwl_t[i-1]) / (pwl_t[i] - pwl_t[i-1]);
        return pwl_v[pwl_t.size() - 1];
    endfunction

    // Read the options and the stimulus
    initial begin
        integer fd, n;
        real t, v;
        string line;
        void'($value$plusargs("period_ns=%f", period_ns));
        void'($value$plusargs("rise_ns=%f", rise_ns));
        void'($value$plusargs("high_ns=%f", high_ns));
        void'($value$plusargs("step_ns=%f", step_ns));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("sine_offset=%f", sine_offset));
        void'($value$plusargs("sine_amp=%f", sine_amp));
        void'($value$plusargs("sine_mhz=%f", sine_mhz));
        if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "ls_model_tb: no +samples=FILE");
        if (sine_mhz <= 0.0) begin
            if (!$value$plusargs("stim=%s", stim_path)) $fatal(1, "ls_model_tb: no +stim=FILE and no sine");
            fd = $fopen(stim_path, "r");
            if (fd == 0) $fatal(1, "ls_model_tb: can't open %s", stim_path);
            while (!$feof(fd)) begin
                line = "";
                n = $fgets(line, fd);
                if (n <= 0 || line[0] == "#") continue;
                n = $sscanf(line, "%f %f", t, v);
                if (n != 2) $fatal(1, "ls_model_tb: %s: can't read '%s'", stim_path, line);
                if (pwl_t.size() > 0 && t <= pwl_t[pwl_t.size() - 1])
                    $fatal(1, "ls_model_tb: %s: times must rise", stim_path);
                pwl_t.push_back(t);
                pwl_v.push_back(v);
            end
            $fclose(fd);
            if (pwl_t.size() < 1) $fatal(1, "ls_model_tb: %s holds no points", stim_path);
        end
        samples_fd = $fopen(samples_path, "w");
        if (samples_fd == 0) $fatal(1, "ls_model_tb: can't write %s", samples_path);
        $fdisplay(samples_fd, "t_hold_ns att_v out_v hold_v");
        rail = rail_at(0.0);
    end

    // Drive the rail
    always begin
        #(step_ns);
        rail = rail_at($realtime);
    end

    // Clock: 50 % points at rise_ns + k period_ns and high_ns later
    initial begin
        #(rise_ns);
        forever begin
            clk = 1'b1;
            #(high_ns);
            clk = 1'b0;
            #(period_ns - high_ns);
        end
    end

    // Each hold: att 1 ns before it begins, out and hold at the ADC instant 40 ns after
    always @(negedge clk) begin
        real t_fall, att_before;
        t_fall = $realtime;
        fork
            begin
                real a, t_h;
                #(dut.t_hold_ns - 1.0);
                dut.advance();
                a = dut.v_att;
                #1.0;
                t_h = $realtime;
                #40.0;
                dut.advance();
                $fdisplay(samples_fd, "%.4f %.9f %.9f %.9f", t_h, a, out, dut.v_hold);
            end
        join_none
    end

    initial begin
        #(stop_ns);
        $fclose(samples_fd);
        $finish;
    end

endmodule
