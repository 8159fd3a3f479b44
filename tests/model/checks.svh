// Check bookkeeping for the model benches

integer checks = 0;
integer failures = 0;

task check(input string name, input bit ok, input string detail);
    checks = checks + 1;
    if (ok) begin
        $display("check %s: pass, %s", name, detail);
    end else begin
        $display("check %s: FAIL, %s", name, detail);
        failures = failures + 1;
    end
endtask

function bit near(input real actual, input real expected, input real tolerance);
    near = (actual - expected <= tolerance) && (expected - actual <= tolerance);
endfunction

task finish_checks(input string bench);
    $display("%s: %0d checks, %0d failed", bench, checks, failures);
    if (failures > 0)
        $fatal(1, "%s: %0d checks failed", bench, failures);
    $finish(0);
endtask
