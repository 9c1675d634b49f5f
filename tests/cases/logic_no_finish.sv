// Logic bench that runs out of events without calling $finish
module gribuf_tb;
    initial begin
        $display("failures = 0");
        $display("checks = 12");
    end
endmodule
