  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  task automatic report(input string bench);
    $display("%s: %0d checks, %0d failures", bench, checks, failures);
    if (failures != 0) $fatal(1, "%s failed", bench);
    $finish;
  endtask
