// Evaluates the model at the points of a file, one line each: temperature vdd v_out v_pad code mode enable
`timescale 1ns / 1ps

module model_harness;

    real        temperature;
    real        vdd;
    real        v_out;
    real        v_pad;
    logic [4:0] trim_code;
    logic       test_mode;
    logic       enable;
    real        i_out;
    real        i_pad;

    // The corner comes in as a macro: Icarus passes no string localparam on to an instance
    indwidref_model #(.CORNER(`MODEL_CORNER)) model (.*);

    initial begin
        integer points;
        integer results;
        integer fields;
        integer code;
        integer mode;
        integer on;

        points  = $fopen("points.txt", "r");
        results = $fopen("model_currents.txt", "w");
        if (points == 0 || results == 0) begin
            $fatal(1, "model_harness: cannot open points.txt or model_currents.txt");
        end

        // the model's own evaluation at time zero comes first
        #1;
        while (!$feof(points)) begin
            fields = $fscanf(points, "%f %f %f %f %d %d %d\n", temperature, vdd, v_out, v_pad, code, mode, on);
            if (fields != 7) begin
                $fatal(1, "model_harness: unreadable line in points.txt");
            end
            trim_code = code[4:0];
            test_mode = mode[0];
            enable    = on[0];
            #1;
            $fdisplay(results, "%.9e %.9e", i_out, i_pad);
        end

        $fclose(results);
        $finish;
    end

endmodule
