// A measured surface z(x, y) on a grid, read as "x y z" lines from the file named by
// +OPTION=path, x the outer sweep; bilinear between points and held at the grid's edges.

module surface #(parameter OPTION = "surface", parameter SIZE = 16384) (
  input  real x,
  input  real y,
  output real z,
  output real slope_y
);
  real xs [0:SIZE-1];
  real ys [0:SIZE-1];
  real zs [0:SIZE-1];
  integer count, columns, rows;
  integer row = 0, column = 0;

  initial begin : read
    reg [8*512-1:0] path;
    integer file, fields;
    real column_x, column_y, column_z;
    if (!$value$plusargs({OPTION, "=%s"}, path)) $fatal(1, "missing surface +%0s", OPTION);
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %0s", path);
    count = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%g %g %g\n", column_x, column_y, column_z);
      if (fields != 3) $fatal(1, "%0s: unreadable line after point %0d", path, count);
      if (count >= SIZE) $fatal(1, "%0s: more than %0d points", path, SIZE);
      xs[count] = column_x;
      ys[count] = column_y;
      zs[count] = column_z;
      count++;
    end
    $fclose(file);

    // every x holds the same rising row of y
    columns = 1;
    while (columns < count && xs[columns] == xs[0]) columns++;
    rows = count / columns;
    if (rows < 2 || columns < 2 || rows * columns != count) $fatal(1, "%0s: not a grid", path);
    for (int k = 0; k < count; k++) begin
      if (ys[k] != ys[k % columns]) $fatal(1, "%0s: row %0d has other y points", path, k / columns);
      if (k % columns > 0 && ys[k] <= ys[k - 1]) $fatal(1, "%0s: y does not rise at point %0d", path, k);
      if (k >= columns && xs[k] <= xs[k - columns]) $fatal(1, "%0s: x does not rise at point %0d", path, k);
    end
    evaluate();
  end


  // the cell of the last call is the first guess, since x and y move little a step
  task evaluate;
    real a, b, z00, z01, z10, z11;
    while (row > 0 && xs[row * columns] > x) row--;
    while (row < rows - 2 && xs[(row + 1) * columns] <= x) row++;
    while (column > 0 && ys[column] > y) column--;
    while (column < columns - 2 && ys[column + 1] <= y) column++;
    a = (x - xs[row * columns]) / (xs[(row + 1) * columns] - xs[row * columns]);
    b = (y - ys[column]) / (ys[column + 1] - ys[column]);
    a = a < 0.0 ? 0.0 : (a > 1.0 ? 1.0 : a);
    b = b < 0.0 ? 0.0 : (b > 1.0 ? 1.0 : b);
    z00 = zs[row * columns + column];
    z01 = zs[row * columns + column + 1];
    z10 = zs[(row + 1) * columns + column];
    z11 = zs[(row + 1) * columns + column + 1];
    z = (1 - a) * ((1 - b) * z00 + b * z01) + a * ((1 - b) * z10 + b * z11);
    slope_y = ((1 - a) * (z01 - z00) + a * (z11 - z10)) / (ys[column + 1] - ys[column]);
  endtask

  always @(x or y) evaluate();
endmodule
