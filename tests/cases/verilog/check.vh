// Shared checker, included inside each testbench module.
integer checks;
integer errors;

initial begin
	checks = 0;
	errors = 0;
end

task check(input [8*32-1:0] label, input actual, input expected);
	begin
		checks = checks + 1;
		if (actual !== expected) begin
			errors = errors + 1;
			$display("mismatch %0s: Z = %b, expected %b", label, actual, expected);
		end
	end
endtask

task report;
	begin
		$display("checks = %0d", checks);
		$display("errors = %0d", errors);
	end
endtask
