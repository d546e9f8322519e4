// Two-bit magnitude comparator with an equality output, mapped by ABC onto the
// cells of a written Liberty file.
module small (
    input  [1:0] a,
    input  [1:0] b,
    output       greater,
    output       equal
);
    assign greater = a > b;
    assign equal   = a == b;
endmodule
