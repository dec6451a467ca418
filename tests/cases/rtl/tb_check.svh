// Shared checking helpers of the logic's Icarus benches (included inside a bench module).
// Every check prints one line, "PASS: what" or "FAIL: what"; a bench ends with
// "RESULT <bench> failures = N checks = M" and $finish.
int failures = 0;
int checks   = 0;

function automatic void check(input bit ok, input string what);
    checks++;
    if (ok) $display("PASS: %s", what);
    else begin
        failures++;
        $display("FAIL: %s", what);
    end
endfunction

function automatic void finish_bench(input string name);
    if (checks == 0) begin
        failures++;
        checks++;
        $display("FAIL: %s ran no check", name);
    end
    $display("RESULT %s failures = %0d checks = %0d", name, failures, checks);
    $finish;
endfunction
