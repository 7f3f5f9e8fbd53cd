// Bench that runs to its end with its figure, for the runner's tests.
module logic_case;
    initial begin
        $display("case 0: 4 checks");
        $display("unknown_outputs = 3");
        $display("bench complete");
        $finish;
    end
endmodule
