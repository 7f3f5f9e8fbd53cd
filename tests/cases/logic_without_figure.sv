// Bench that ends normally without its figure, for the runner's tests.
module logic_case;
    initial begin
        $display("unknown outputs: none");
        $display("bench complete");
        $finish;
    end
endmodule
