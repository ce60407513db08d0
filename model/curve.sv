// A measured curve y(x), read as "x y" lines from the file named by +OPTION=path, linear
// between points and held at its end values outside them.

module curve #(parameter OPTION = "curve", parameter SIZE = 2048) (
  input  real x,
  output real y
);
  real xs [0:SIZE-1];
  real ys [0:SIZE-1];
  integer count;
  integer low = 0;

  initial begin : read
    reg [8*512-1:0] path;
    integer file, fields;
    real column_x, column_y;
    if (!$value$plusargs({OPTION, "=%s"}, path)) $fatal(1, "missing curve +%0s", OPTION);
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %0s", path);
    count = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%g %g\n", column_x, column_y);
      if (fields != 2) $fatal(1, "%0s: unreadable line after point %0d", path, count);
      if (count >= SIZE) $fatal(1, "%0s: more than %0d points", path, SIZE);
      if (count > 0 && column_x <= xs[count - 1]) $fatal(1, "%0s: x does not rise at point %0d", path, count);
      xs[count] = column_x;
      ys[count] = column_y;
      count++;
    end
    $fclose(file);
    if (count < 2) $fatal(1, "%0s: fewer than two points", path);
    y = lookup(x);
  end

  // the segment of the last call is the first guess, since x moves little a step
  function real lookup(input real at);
    if (at <= xs[0]) return ys[0];
    if (at >= xs[count - 1]) return ys[count - 1];
    while (low > 0 && xs[low] > at) low--;
    while (low < count - 2 && xs[low + 1] <= at) low++;
    return ys[low] + (ys[low + 1] - ys[low]) * (at - xs[low]) / (xs[low + 1] - xs[low]);
  endfunction

  always @(x) y = lookup(x);
endmodule
