module nr_taper_switch (input A, output Y);
    assign Y = ~A;
endmodule
