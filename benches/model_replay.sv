// Replays a timed list of control levels into gribuf_model and prints out at given times

`timescale 1ns/1ps

module model_replay;

    logic       rst = 1'b1, sel = 1'b1, trim = 1'b0, cmp_clk = 1'b0, half = 1'b0;
    logic [5:0] code = 6'd32;
    real        drive = 0.0;
    real        out;
    logic       cmp;

    gribuf_model model (.*);

    initial begin
        string file, kind, name;
        int    handle, count, level_rst, level_sel, level_trim, level_half, level_code;
        real   time_ns;

        if (!$value$plusargs("stimulus=%s", file))
            $fatal(1, "model_replay: give +stimulus=FILE");
        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "model_replay: cannot open %s", file);

        // at TIME rst sel trim half code drive, or sample TIME NAME
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s %f", kind, time_ns);
            if (count <= 0)
                break;
            if (count != 2)
                $fatal(1, "model_replay: unreadable line in %s", file);
            if (time_ns < $realtime)
                $fatal(1, "model_replay: %s at %0.3f ns goes back in time", kind, time_ns);
            #(time_ns - $realtime);
            if (kind == "at") begin
                count = $fscanf(handle, "%d %d %d %d %d %f", level_rst, level_sel, level_trim,
                                level_half, level_code, drive);
                if (count != 6)
                    $fatal(1, "model_replay: short line at %0.3f ns in %s", time_ns, file);
                {rst, sel, trim, half} = {level_rst[0], level_sel[0], level_trim[0], level_half[0]};
                code = level_code[5:0];
            end else if (kind == "sample") begin
                count = $fscanf(handle, "%s", name);
                if (count != 1)
                    $fatal(1, "model_replay: sample with no name at %0.3f ns in %s", time_ns, file);
                $display("%s = %.9f", name, out);
            end else
                $fatal(1, "model_replay: unknown line '%s' in %s", kind, file);
        end
        $fclose(handle);
        $finish;
    end

endmodule
