// Two-bit magnitude comparator with an equality output, small enough to map
// onto inverters and two-input NOR gates alone.
module small (
    input  [1:0] a,
    input  [1:0] b,
    output       greater,
    output       equal
);
    assign greater = a > b;
    assign equal   = a == b;
endmodule
