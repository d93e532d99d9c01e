`timescale 1ns / 1ps

module model_points;
    real vdd = 0.0;
    real temp = 27.0;
    logic pd = 1'b0;
    real isnk0, isnk1, isnk2, isnk3, isnk4, isnk5, isnk6, isnk7;
    real isrc0, isrc1, isrc2, isrc3, isrc4, isrc5, isrc6, isrc7;

    string path, line;
    reg [8 * 256 - 1:0] buffer;
    real point_vdd, point_temp;
    integer file, count, number;

    sugarbias dut (
        .VDD(vdd), .TEMP(temp), .PD(pd),
        .ISNK0(isnk0), .ISNK1(isnk1), .ISNK2(isnk2), .ISNK3(isnk3),
        .ISNK4(isnk4), .ISNK5(isnk5), .ISNK6(isnk6), .ISNK7(isnk7),
        .ISRC0(isrc0), .ISRC1(isrc1), .ISRC2(isrc2), .ISRC3(isrc3),
        .ISRC4(isrc4), .ISRC5(isrc5), .ISRC6(isrc6), .ISRC7(isrc7));

    initial begin
        if (!$value$plusargs("points=%s", path))
            $fatal(1, "model_points: no +points=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_points: cannot open '%s'", path);

        // power up once, past any start-up delay that the model accepts
        #1000 vdd = 1.8;
        #200000;

        // lines are read into a vector, because Icarus 12 cannot read one into a string
        number = 0;
        buffer = 0;
        while ($fgets(buffer, file) != 0) begin
            line = string'(buffer);
            buffer = 0;
            count = $sscanf(line, "%f %f", point_vdd, point_temp);
            if (count != 2)
                $fatal(1, "model_points: %s, line %0d is not a supply and a temperature", path, number + 1);
            vdd = point_vdd;
            temp = point_temp;
            #10;
            $display("point %0d %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e",
                     number, isnk0, isnk1, isnk2, isnk3, isnk4, isnk5, isnk6, isnk7,
                     isrc0, isrc1, isrc2, isrc3, isrc4, isrc5, isrc6, isrc7);
            number++;
        end
        $fclose(file);
        $finish;
    end
endmodule
