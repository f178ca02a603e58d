input_n: [20.0, 0.4
input_p: {20.0
