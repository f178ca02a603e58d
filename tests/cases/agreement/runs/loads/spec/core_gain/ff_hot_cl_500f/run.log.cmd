cd ff_hot_cl_500f && ngspice -b run.sp
