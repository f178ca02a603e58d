cd spec/core_gain/no_log && ngspice -b run.sp
