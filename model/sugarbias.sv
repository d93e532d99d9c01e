`timescale 1ns / 1ps

module sugarbias #(
    parameter string PARAMETERS = "sugarbias.par"
) (
    input real VDD,     // V
    input real TEMP,    // C
    input logic PD,

    // A, into each sink and out of each source
    output real ISNK0, ISNK1, ISNK2, ISNK3, ISNK4, ISNK5, ISNK6, ISNK7,
    output real ISRC0, ISRC1, ISRC2, ISRC3, ISRC4, ISRC5, ISRC6, ISRC7
);

    localparam int COUNT = 13;

    string names [COUNT];
    string units [COUNT];
    real lowest [COUNT];
    real highest [COUNT];

    real v0, t0;
    real sink_i0, sink_kv, sink_kt1, sink_kt2;
    real source_i0, source_kv, source_kt1, source_kt2;
    real vdd_start, delay_start, delay_release;

    bit loaded = 0;
    bit powered = 0;
    bit enabled = 0;
    real ready_at = 0.0;
    integer wakeups = 0;
    integer wake = 0;
    real sink_current = 0.0;
    real source_current = 0.0;

    function automatic real law(real i0, real kv, real kt1, real kt2);
        real dt;
        dt = TEMP - t0;
        return i0 * (1.0 + kv * (VDD - v0)) * (1.0 + kt1 * dt + kt2 * dt * dt);
    endfunction

    function automatic bit unknown_inputs();
        return PD !== 1'b0 && PD !== 1'b1 || VDD != VDD || TEMP != TEMP;
    endfunction

    function automatic string trimmed(string line);
        if (line.len() > 0 && line[line.len() - 1] == "\n")
            return line.substr(0, line.len() - 2);
        return line;
    endfunction

    task automatic entry(int k, string name, string unit, real low, real high);
        names[k] = name;
        units[k] = unit;
        lowest[k] = low;
        highest[k] = high;
    endtask

    // parameter file
    task automatic load();
        string path, line, name, rest;
        reg [8 * 1024 - 1:0] buffer;
        real value;
        real values [COUNT];
        bit seen [COUNT];
        integer file, count, number, k;

        // name, unit and accepted range of every entry
        entry(0, "v0", "V", 1.62, 1.98);
        entry(1, "t0", "C", -40.0, 85.0);
        entry(2, "sink_i0", "A", 1e-6, 100e-6);
        entry(3, "sink_kv", "1/V", -1.0, 1.0);
        entry(4, "sink_kt1", "1/K", -0.01, 0.01);
        entry(5, "sink_kt2", "1/K^2", -1e-4, 1e-4);
        entry(6, "source_i0", "A", 1e-6, 100e-6);
        entry(7, "source_kv", "1/V", -1.0, 1.0);
        entry(8, "source_kt1", "1/K", -0.01, 0.01);
        entry(9, "source_kt2", "1/K^2", -1e-4, 1e-4);
        entry(10, "vdd_start", "V", 0.3, 1.62);
        entry(11, "delay_start", "s", 0.0, 100e-6);
        entry(12, "delay_release", "s", 0.0, 100e-6);

        path = PARAMETERS;
        void'($value$plusargs("sugarbias_parameters=%s", path));
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sugarbias: cannot open the parameter file '%s'", path);

        for (k = 0; k < COUNT; k++)
            seen[k] = 0;
        // lines are read into a vector, because Icarus 12 cannot read one into a string
        number = 0;
        buffer = 0;
        while ($fgets(buffer, file) != 0) begin
            line = string'(buffer);
            buffer = 0;
            number++;
            name = "";
            rest = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);

            // blank lines and comments
            if (count > 0 && name.len() > 0 && name[0] != "#") begin
                if (count == 1 || count == 3 && rest[0] != "#")
                    $fatal(1, "sugarbias: %s, line %0d: '%s' is not a name and a number", path, number, trimmed(line));
                k = 0;
                while (k < COUNT && names[k] != name)
                    k++;
                if (k == COUNT)
                    $fatal(1, "sugarbias: %s, line %0d: unknown parameter '%s'", path, number, name);
                if (seen[k])
                    $fatal(1, "sugarbias: %s, line %0d: '%s' is given twice", path, number, name);
                if (value != value || value < lowest[k] || value > highest[k])
                    $fatal(1, "sugarbias: %s: %s = %g %s is outside %g to %g", path, name, value, units[k], lowest[k], highest[k]);
                values[k] = value;
                seen[k] = 1;
            end
        end
        $fclose(file);
        for (k = 0; k < COUNT; k++)
            if (!seen[k])
                $fatal(1, "sugarbias: %s has no value for '%s'", path, names[k]);

        v0 = values[0];
        t0 = values[1];
        sink_i0 = values[2];
        sink_kv = values[3];
        sink_kt1 = values[4];
        sink_kt2 = values[5];
        source_i0 = values[6];
        source_kv = values[7];
        source_kt1 = values[8];
        source_kt2 = values[9];
        vdd_start = values[10];
        delay_start = values[11];
        delay_release = values[12];
        loaded = 1;
    endtask

    // start-up and power-down
    task automatic update();
        bit power, on;
        real delay;

        power = VDD >= vdd_start;
        on = power && PD === 1'b0;
        if (on && !enabled) begin
            delay = power && !powered ? delay_start : delay_release;
            ready_at = $realtime + 1e9 * delay;
            wakeups++;
            wake <= #(1e9 * delay) wakeups;
        end
        powered = power;
        enabled = on;

        // the scheduler rounds the wake-up to the 1 ps precision, so the comparison allows half of it
        if (unknown_inputs()) begin
            sink_current = 0.0 / 0.0;
            source_current = 0.0 / 0.0;
        end else if (enabled && $realtime >= ready_at - 0.5e-3) begin
            sink_current = law(sink_i0, sink_kv, sink_kt1, sink_kt2);
            source_current = law(source_i0, source_kv, source_kt1, source_kt2);
        end else begin
            sink_current = 0.0;
            source_current = 0.0;
        end
    endtask

    initial begin
        load();
        update();
    end

    always @(VDD, TEMP, PD, wake)
        if (loaded)
            update();

    assign ISNK0 = sink_current;
    assign ISNK1 = sink_current;
    assign ISNK2 = sink_current;
    assign ISNK3 = sink_current;
    assign ISNK4 = sink_current;
    assign ISNK5 = sink_current;
    assign ISNK6 = sink_current;
    assign ISNK7 = sink_current;
    assign ISRC0 = source_current;
    assign ISRC1 = source_current;
    assign ISRC2 = source_current;
    assign ISRC3 = source_current;
    assign ISRC4 = source_current;
    assign ISRC5 = source_current;
    assign ISRC6 = source_current;
    assign ISRC7 = source_current;

endmodule
