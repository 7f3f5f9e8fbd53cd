// Bench that prints its figure and finishes before its last line, for the runner's tests.
module logic_case;
    initial begin
        $display("unknown_outputs = 0");
        #10 $finish;
    end

    initial begin
        #20 $display("bench complete");
    end
endmodule
