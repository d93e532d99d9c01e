`timescale 1ns / 1ps

module sugarbias_tb;
    real vdd = 0.0;
    real temp = 27.0;
    logic pd = 1'b0;
    real isnk [8];
    real isrc [8];

    integer checks = 0;
    integer failures = 0;
    real crossed, released, restored;
    integer k;

    sugarbias #(.PARAMETERS("tests/cases/model/typical.par")) dut (
        .VDD(vdd), .TEMP(temp), .PD(pd),
        .ISNK0(isnk[0]), .ISNK1(isnk[1]), .ISNK2(isnk[2]), .ISNK3(isnk[3]),
        .ISNK4(isnk[4]), .ISNK5(isnk[5]), .ISNK6(isnk[6]), .ISNK7(isnk[7]),
        .ISRC0(isrc[0]), .ISRC1(isrc[1]), .ISRC2(isrc[2]), .ISRC3(isrc[3]),
        .ISRC4(isrc[4]), .ISRC5(isrc[5]), .ISRC6(isrc[6]), .ISRC7(isrc[7]));

    function automatic bit agrees(real value, real expected);
        if (expected == 0.0)
            return value == 0.0;
        return value == value && (value - expected) / expected < 1e-6 && (expected - value) / expected < 1e-6;
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0t ns: %s", $realtime, message);
    endtask

    // every output against the current of its bank
    task automatic expect_currents(string what, real sink, real source);
        for (int n = 0; n < 8; n++) begin
            checks += 2;
            if (!agrees(isnk[n], sink))
                fail($sformatf("%s: ISNK%0d = %g A, expected %g A", what, n, isnk[n], sink));
            if (!agrees(isrc[n], source))
                fail($sformatf("%s: ISRC%0d = %g A, expected %g A", what, n, isrc[n], source));
        end
    endtask

    task automatic expect_unknown(string what);
        for (int n = 0; n < 8; n++) begin
            checks += 2;
            if (isnk[n] == isnk[n] || isrc[n] == isrc[n])
                fail($sformatf("%s: output %0d of a bank is a number, expected NaN", what, n));
        end
    endtask

    task automatic at(real time_ns);
        if (time_ns < $realtime)
            $fatal(1, "sugarbias_tb: step back in time to %0t ns", time_ns);
        #(time_ns - $realtime);
    endtask

    // no NaN and no negative current while PD is a valid level
    always @(isnk[0], isnk[1], isnk[2], isnk[3], isnk[4], isnk[5], isnk[6], isnk[7],
             isrc[0], isrc[1], isrc[2], isrc[3], isrc[4], isrc[5], isrc[6], isrc[7])
        if (pd === 1'b0 || pd === 1'b1)
            for (int n = 0; n < 8; n++)
                if (!(isnk[n] >= 0.0) || !(isrc[n] >= 0.0))
                    fail($sformatf("output %0d of a bank is %g or %g A", n, isnk[n], isrc[n]));

    initial begin
        #1 expect_currents("before power-up", 0.0, 0.0);

        // 1 us supply ramp in steps of 10 ns; vdd_start is 1.3 V and delay_start 2 us
        for (k = 1; k <= 100; k++) begin
            #10 vdd = 1.8 * k / 100;
            if (vdd >= 1.3 && crossed == 0.0)
                crossed = $realtime;
        end
        at(crossed + 1990);
        expect_currents("just before the start-up delay", 0.0, 0.0);
        at(crossed + 2010);
        expect_currents("after the start-up delay", 10e-6, 12e-6);

        // law against supply and temperature
        #100 vdd = 1.98;
        #10 expect_currents("1.98 V, 27 C", 10.036e-6, 11.9784e-6);
        vdd = 1.62;
        #10 expect_currents("1.62 V, 27 C", 9.964e-6, 12.0216e-6);
        vdd = 1.8;
        temp = 85;
        #10 expect_currents("1.8 V, 85 C", 11.4964e-6, 11.223264e-6);
        temp = -40;
        #10 expect_currents("1.8 V, -40 C", 9.1089e-6, 12.696264e-6);
        vdd = 1.62;
        #10 expect_currents("1.62 V, -40 C", 9.07610796e-6, 12.7191172752e-6);
        vdd = 1.98;
        temp = 85;
        #10 expect_currents("1.98 V, 85 C", 11.53778704e-6, 11.2030621248e-6);
        vdd = 1.8;
        temp = 27;

        // power-down and release; delay_release is 1 us
        #100 pd = 1'b1;
        #1 expect_currents("power-down asserted", 0.0, 0.0);
        #5000 expect_currents("power-down held", 0.0, 0.0);
        pd = 1'b0;
        released = $realtime;
        at(released + 990);
        expect_currents("just before the release delay", 0.0, 0.0);
        at(released + 1010);
        expect_currents("after the release delay", 10e-6, 12e-6);

        // a second release during the delay restarts it
        #1000 pd = 1'b1;
        #200 pd = 1'b0;
        #500 pd = 1'b1;
        #100 pd = 1'b0;
        released = $realtime;
        at(released + 450);
        expect_currents("after the wake-up of the first release", 0.0, 0.0);
        at(released + 990);
        expect_currents("just before the second release delay", 0.0, 0.0);
        at(released + 1010);
        expect_currents("after the second release delay", 10e-6, 12e-6);

        // supply dip below vdd_start, then the longer start-up delay
        #1000 vdd = 1.2;
        #10 expect_currents("supply below vdd_start", 0.0, 0.0);
        #1000 vdd = 1.8;
        restored = $realtime;
        at(restored + 1990);
        expect_currents("just before the start-up delay after a dip", 0.0, 0.0);
        at(restored + 2010);
        expect_currents("after the start-up delay after a dip", 10e-6, 12e-6);

        // power-up under power-down, then release
        #1000 vdd = 0.0;
        pd = 1'b1;
        #1000 vdd = 1.8;
        #3000 expect_currents("powered up under power-down", 0.0, 0.0);
        pd = 1'b0;
        released = $realtime;
        at(released + 990);
        expect_currents("just before the release delay after power-up", 0.0, 0.0);
        at(released + 1010);
        expect_currents("after the release delay after power-up", 10e-6, 12e-6);

        // release without supply, then power-up
        #1000 vdd = 0.0;
        pd = 1'b1;
        #1000 pd = 1'b0;
        #1000 expect_currents("released without supply", 0.0, 0.0);
        vdd = 1.8;
        restored = $realtime;
        at(restored + 1990);
        expect_currents("just before the start-up delay after a release without supply", 0.0, 0.0);
        at(restored + 2010);
        expect_currents("after the start-up delay after a release without supply", 10e-6, 12e-6);

        // an unknown PD gives unknown currents
        #1000 pd = 1'bx;
        #1 expect_unknown("PD unknown");
        pd = 1'bz;
        #1 expect_unknown("PD floating");
        pd = 1'b0;
        released = $realtime;
        at(released + 990);
        expect_currents("just before the release delay after an unknown PD", 0.0, 0.0);
        at(released + 1010);
        expect_currents("after the release delay after an unknown PD", 10e-6, 12e-6);

        if (failures > 0)
            $fatal(1, "sugarbias_tb: %0d of %0d checks failed", failures, checks);
        $display("sugarbias_tb: all %0d checks passed", checks);
        $finish;
    end
endmodule
