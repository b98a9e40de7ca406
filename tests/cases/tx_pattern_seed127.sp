* ============================================================================
* tx_pattern_seed127.sp   PRBS7 Gray PAM4 pattern, seed 127
* ============================================================================
* Written by prbs_pwl. Levels are symbols (-3, -1, +1, +3 V) that
* tx_driver scales. The edge into symbol k starts at delay + k * ui.
* symbols 640   ui 62.5 ps   edge 15 ps   delay 0 ps
.subckt tx_pattern level vss
vlevel level vss pwl(
+ 0.000000e+00 -3
+ 1.875000e-10 -3 2.025000e-10 3
+ 2.500000e-10 3 2.650000e-10 -3
+ 3.750000e-10 -3 3.900000e-10 1
+ 4.375000e-10 1 4.525000e-10 -3
+ 5.625000e-10 -3 5.775000e-10 3
+ 6.875000e-10 3 7.025000e-10 -3
+ 7.500000e-10 -3 7.650000e-10 1
+ 8.750000e-10 1 8.900000e-10 -3
+ 9.375000e-10 -3 9.525000e-10 3
+ 1.000000e-09 3 1.015000e-09 -3
+ 1.062500e-09 -3 1.077500e-09 3
+ 1.125000e-09 3 1.140000e-09 1
+ 1.187500e-09 1 1.202500e-09 -3
+ 1.250000e-09 -3 1.265000e-09 1
+ 1.312500e-09 1 1.327500e-09 3
+ 1.500000e-09 3 1.515000e-09 -1
+ 1.562500e-09 -1 1.577500e-09 1
+ 1.687500e-09 1 1.702500e-09 -1
+ 1.750000e-09 -1 1.765000e-09 -3
+ 1.875000e-09 -3 1.890000e-09 1
+ 1.937500e-09 1 1.952500e-09 3
+ 2.000000e-09 3 2.015000e-09 -3
+ 2.062500e-09 -3 2.077500e-09 3
+ 2.125000e-09 3 2.140000e-09 -1
+ 2.187500e-09 -1 2.202500e-09 -3
+ 2.250000e-09 -3 2.265000e-09 1
+ 2.312500e-09 1 2.327500e-09 -1
+ 2.375000e-09 -1 2.390000e-09 3
+ 2.500000e-09 3 2.515000e-09 1
+ 2.562500e-09 1 2.577500e-09 -1
+ 2.625000e-09 -1 2.640000e-09 1
+ 2.687500e-09 1 2.702500e-09 3
+ 2.750000e-09 3 2.765000e-09 1
+ 2.812500e-09 1 2.827500e-09 -3
+ 2.875000e-09 -3 2.890000e-09 -1
+ 2.937500e-09 -1 2.952500e-09 3
+ 3.062500e-09 3 3.077500e-09 -1
+ 3.187500e-09 -1 3.202500e-09 1
+ 3.250000e-09 1 3.265000e-09 -1
+ 3.312500e-09 -1 3.327500e-09 1
+ 3.375000e-09 1 3.390000e-09 -3
+ 3.437500e-09 -3 3.452500e-09 1
+ 3.500000e-09 1 3.515000e-09 -3
+ 3.562500e-09 -3 3.577500e-09 3
+ 3.750000e-09 3 3.765000e-09 1
+ 3.937500e-09 1 3.952500e-09 3
+ 4.000000e-09 3 4.015000e-09 -3
+ 4.125000e-09 -3 4.140000e-09 -1
+ 4.187500e-09 -1 4.202500e-09 -3
+ 4.312500e-09 -3 4.327500e-09 -1
+ 4.375000e-09 -1 4.390000e-09 3
+ 4.437500e-09 3 4.452500e-09 -3
+ 4.500000e-09 -3 4.515000e-09 -1
+ 4.625000e-09 -1 4.640000e-09 -3
+ 4.687500e-09 -3 4.702500e-09 -1
+ 4.750000e-09 -1 4.765000e-09 1
+ 4.812500e-09 1 4.827500e-09 3
+ 4.875000e-09 3 4.890000e-09 -1
+ 4.937500e-09 -1 4.952500e-09 -3
+ 5.000000e-09 -3 5.015000e-09 -1
+ 5.125000e-09 -1 5.140000e-09 3
+ 5.187500e-09 3 5.202500e-09 -1
+ 5.250000e-09 -1 5.265000e-09 1
+ 5.312500e-09 1 5.327500e-09 -1
+ 5.437500e-09 -1 5.452500e-09 -3
+ 5.500000e-09 -3 5.515000e-09 1
+ 5.625000e-09 1 5.640000e-09 3
+ 5.750000e-09 3 5.765000e-09 -3
+ 5.812500e-09 -3 5.827500e-09 -1
+ 5.875000e-09 -1 5.890000e-09 1
+ 5.937500e-09 1 5.952500e-09 -3
+ 6.000000e-09 -3 6.015000e-09 -1
+ 6.062500e-09 -1 6.077500e-09 -3
+ 6.125000e-09 -3 6.140000e-09 3
+ 6.187500e-09 3 6.202500e-09 -1
+ 6.250000e-09 -1 6.265000e-09 3
+ 6.312500e-09 3 6.327500e-09 1
+ 6.375000e-09 1 6.390000e-09 -1
+ 6.500000e-09 -1 6.515000e-09 3
+ 6.562500e-09 3 6.577500e-09 1
+ 6.687500e-09 1 6.702500e-09 -1
+ 6.750000e-09 -1 6.765000e-09 3
+ 6.812500e-09 3 6.827500e-09 -3
+ 6.875000e-09 -3 6.890000e-09 1
+ 6.937500e-09 1 6.952500e-09 -1
+ 7.000000e-09 -1 7.015000e-09 -3
+ 7.062500e-09 -3 7.077500e-09 3
+ 7.125000e-09 3 7.140000e-09 1
+ 7.187500e-09 1 7.202500e-09 3
+ 7.250000e-09 3 7.265000e-09 1
+ 7.312500e-09 1 7.327500e-09 3
+ 7.375000e-09 3 7.390000e-09 -1
+ 7.437500e-09 -1 7.452500e-09 3
+ 7.500000e-09 3 7.515000e-09 -1
+ 7.750000e-09 -1 7.765000e-09 1
+ 7.937500e-09 1 7.952500e-09 -3
+ 8.125000e-09 -3 8.140000e-09 3
+ 8.187500e-09 3 8.202500e-09 -3
+ 8.312500e-09 -3 8.327500e-09 1
+ 8.375000e-09 1 8.390000e-09 -3
+ 8.500000e-09 -3 8.515000e-09 3
+ 8.625000e-09 3 8.640000e-09 -3
+ 8.687500e-09 -3 8.702500e-09 1
+ 8.812500e-09 1 8.827500e-09 -3
+ 8.875000e-09 -3 8.890000e-09 3
+ 8.937500e-09 3 8.952500e-09 -3
+ 9.000000e-09 -3 9.015000e-09 3
+ 9.062500e-09 3 9.077500e-09 1
+ 9.125000e-09 1 9.140000e-09 -3
+ 9.187500e-09 -3 9.202500e-09 1
+ 9.250000e-09 1 9.265000e-09 3
+ 9.437500e-09 3 9.452500e-09 -1
+ 9.500000e-09 -1 9.515000e-09 1
+ 9.625000e-09 1 9.640000e-09 -1
+ 9.687500e-09 -1 9.702500e-09 -3
+ 9.812500e-09 -3 9.827500e-09 1
+ 9.875000e-09 1 9.890000e-09 3
+ 9.937500e-09 3 9.952500e-09 -3
+ 1.000000e-08 -3 1.001500e-08 3
+ 1.006250e-08 3 1.007750e-08 -1
+ 1.012500e-08 -1 1.014000e-08 -3
+ 1.018750e-08 -3 1.020250e-08 1
+ 1.025000e-08 1 1.026500e-08 -1
+ 1.031250e-08 -1 1.032750e-08 3
+ 1.043750e-08 3 1.045250e-08 1
+ 1.050000e-08 1 1.051500e-08 -1
+ 1.056250e-08 -1 1.057750e-08 1
+ 1.062500e-08 1 1.064000e-08 3
+ 1.068750e-08 3 1.070250e-08 1
+ 1.075000e-08 1 1.076500e-08 -3
+ 1.081250e-08 -3 1.082750e-08 -1
+ 1.087500e-08 -1 1.089000e-08 3
+ 1.100000e-08 3 1.101500e-08 -1
+ 1.112500e-08 -1 1.114000e-08 1
+ 1.118750e-08 1 1.120250e-08 -1
+ 1.125000e-08 -1 1.126500e-08 1
+ 1.131250e-08 1 1.132750e-08 -3
+ 1.137500e-08 -3 1.139000e-08 1
+ 1.143750e-08 1 1.145250e-08 -3
+ 1.150000e-08 -3 1.151500e-08 3
+ 1.168750e-08 3 1.170250e-08 1
+ 1.187500e-08 1 1.189000e-08 3
+ 1.193750e-08 3 1.195250e-08 -3
+ 1.206250e-08 -3 1.207750e-08 -1
+ 1.212500e-08 -1 1.214000e-08 -3
+ 1.225000e-08 -3 1.226500e-08 -1
+ 1.231250e-08 -1 1.232750e-08 3
+ 1.237500e-08 3 1.239000e-08 -3
+ 1.243750e-08 -3 1.245250e-08 -1
+ 1.256250e-08 -1 1.257750e-08 -3
+ 1.262500e-08 -3 1.264000e-08 -1
+ 1.268750e-08 -1 1.270250e-08 1
+ 1.275000e-08 1 1.276500e-08 3
+ 1.281250e-08 3 1.282750e-08 -1
+ 1.287500e-08 -1 1.289000e-08 -3
+ 1.293750e-08 -3 1.295250e-08 -1
+ 1.306250e-08 -1 1.307750e-08 3
+ 1.312500e-08 3 1.314000e-08 -1
+ 1.318750e-08 -1 1.320250e-08 1
+ 1.325000e-08 1 1.326500e-08 -1
+ 1.337500e-08 -1 1.339000e-08 -3
+ 1.343750e-08 -3 1.345250e-08 1
+ 1.356250e-08 1 1.357750e-08 3
+ 1.368750e-08 3 1.370250e-08 -3
+ 1.375000e-08 -3 1.376500e-08 -1
+ 1.381250e-08 -1 1.382750e-08 1
+ 1.387500e-08 1 1.389000e-08 -3
+ 1.393750e-08 -3 1.395250e-08 -1
+ 1.400000e-08 -1 1.401500e-08 -3
+ 1.406250e-08 -3 1.407750e-08 3
+ 1.412500e-08 3 1.414000e-08 -1
+ 1.418750e-08 -1 1.420250e-08 3
+ 1.425000e-08 3 1.426500e-08 1
+ 1.431250e-08 1 1.432750e-08 -1
+ 1.443750e-08 -1 1.445250e-08 3
+ 1.450000e-08 3 1.451500e-08 1
+ 1.462500e-08 1 1.464000e-08 -1
+ 1.468750e-08 -1 1.470250e-08 3
+ 1.475000e-08 3 1.476500e-08 -3
+ 1.481250e-08 -3 1.482750e-08 1
+ 1.487500e-08 1 1.489000e-08 -1
+ 1.493750e-08 -1 1.495250e-08 -3
+ 1.500000e-08 -3 1.501500e-08 3
+ 1.506250e-08 3 1.507750e-08 1
+ 1.512500e-08 1 1.514000e-08 3
+ 1.518750e-08 3 1.520250e-08 1
+ 1.525000e-08 1 1.526500e-08 3
+ 1.531250e-08 3 1.532750e-08 -1
+ 1.537500e-08 -1 1.539000e-08 3
+ 1.543750e-08 3 1.545250e-08 -1
+ 1.568750e-08 -1 1.570250e-08 1
+ 1.587500e-08 1 1.589000e-08 -3
+ 1.606250e-08 -3 1.607750e-08 3
+ 1.612500e-08 3 1.614000e-08 -3
+ 1.625000e-08 -3 1.626500e-08 1
+ 1.631250e-08 1 1.632750e-08 -3
+ 1.643750e-08 -3 1.645250e-08 3
+ 1.656250e-08 3 1.657750e-08 -3
+ 1.662500e-08 -3 1.664000e-08 1
+ 1.675000e-08 1 1.676500e-08 -3
+ 1.681250e-08 -3 1.682750e-08 3
+ 1.687500e-08 3 1.689000e-08 -3
+ 1.693750e-08 -3 1.695250e-08 3
+ 1.700000e-08 3 1.701500e-08 1
+ 1.706250e-08 1 1.707750e-08 -3
+ 1.712500e-08 -3 1.714000e-08 1
+ 1.718750e-08 1 1.720250e-08 3
+ 1.737500e-08 3 1.739000e-08 -1
+ 1.743750e-08 -1 1.745250e-08 1
+ 1.756250e-08 1 1.757750e-08 -1
+ 1.762500e-08 -1 1.764000e-08 -3
+ 1.775000e-08 -3 1.776500e-08 1
+ 1.781250e-08 1 1.782750e-08 3
+ 1.787500e-08 3 1.789000e-08 -3
+ 1.793750e-08 -3 1.795250e-08 3
+ 1.800000e-08 3 1.801500e-08 -1
+ 1.806250e-08 -1 1.807750e-08 -3
+ 1.812500e-08 -3 1.814000e-08 1
+ 1.818750e-08 1 1.820250e-08 -1
+ 1.825000e-08 -1 1.826500e-08 3
+ 1.837500e-08 3 1.839000e-08 1
+ 1.843750e-08 1 1.845250e-08 -1
+ 1.850000e-08 -1 1.851500e-08 1
+ 1.856250e-08 1 1.857750e-08 3
+ 1.862500e-08 3 1.864000e-08 1
+ 1.868750e-08 1 1.870250e-08 -3
+ 1.875000e-08 -3 1.876500e-08 -1
+ 1.881250e-08 -1 1.882750e-08 3
+ 1.893750e-08 3 1.895250e-08 -1
+ 1.906250e-08 -1 1.907750e-08 1
+ 1.912500e-08 1 1.914000e-08 -1
+ 1.918750e-08 -1 1.920250e-08 1
+ 1.925000e-08 1 1.926500e-08 -3
+ 1.931250e-08 -3 1.932750e-08 1
+ 1.937500e-08 1 1.939000e-08 -3
+ 1.943750e-08 -3 1.945250e-08 3
+ 1.962500e-08 3 1.964000e-08 1
+ 1.981250e-08 1 1.982750e-08 3
+ 1.987500e-08 3 1.989000e-08 -3
+ 2.000000e-08 -3 2.001500e-08 -1
+ 2.006250e-08 -1 2.007750e-08 -3
+ 2.018750e-08 -3 2.020250e-08 -1
+ 2.025000e-08 -1 2.026500e-08 3
+ 2.031250e-08 3 2.032750e-08 -3
+ 2.037500e-08 -3 2.039000e-08 -1
+ 2.050000e-08 -1 2.051500e-08 -3
+ 2.056250e-08 -3 2.057750e-08 -1
+ 2.062500e-08 -1 2.064000e-08 1
+ 2.068750e-08 1 2.070250e-08 3
+ 2.075000e-08 3 2.076500e-08 -1
+ 2.081250e-08 -1 2.082750e-08 -3
+ 2.087500e-08 -3 2.089000e-08 -1
+ 2.100000e-08 -1 2.101500e-08 3
+ 2.106250e-08 3 2.107750e-08 -1
+ 2.112500e-08 -1 2.114000e-08 1
+ 2.118750e-08 1 2.120250e-08 -1
+ 2.131250e-08 -1 2.132750e-08 -3
+ 2.137500e-08 -3 2.139000e-08 1
+ 2.150000e-08 1 2.151500e-08 3
+ 2.162500e-08 3 2.164000e-08 -3
+ 2.168750e-08 -3 2.170250e-08 -1
+ 2.175000e-08 -1 2.176500e-08 1
+ 2.181250e-08 1 2.182750e-08 -3
+ 2.187500e-08 -3 2.189000e-08 -1
+ 2.193750e-08 -1 2.195250e-08 -3
+ 2.200000e-08 -3 2.201500e-08 3
+ 2.206250e-08 3 2.207750e-08 -1
+ 2.212500e-08 -1 2.214000e-08 3
+ 2.218750e-08 3 2.220250e-08 1
+ 2.225000e-08 1 2.226500e-08 -1
+ 2.237500e-08 -1 2.239000e-08 3
+ 2.243750e-08 3 2.245250e-08 1
+ 2.256250e-08 1 2.257750e-08 -1
+ 2.262500e-08 -1 2.264000e-08 3
+ 2.268750e-08 3 2.270250e-08 -3
+ 2.275000e-08 -3 2.276500e-08 1
+ 2.281250e-08 1 2.282750e-08 -1
+ 2.287500e-08 -1 2.289000e-08 -3
+ 2.293750e-08 -3 2.295250e-08 3
+ 2.300000e-08 3 2.301500e-08 1
+ 2.306250e-08 1 2.307750e-08 3
+ 2.312500e-08 3 2.314000e-08 1
+ 2.318750e-08 1 2.320250e-08 3
+ 2.325000e-08 3 2.326500e-08 -1
+ 2.331250e-08 -1 2.332750e-08 3
+ 2.337500e-08 3 2.339000e-08 -1
+ 2.362500e-08 -1 2.364000e-08 1
+ 2.381250e-08 1 2.382750e-08 -3
+ 2.400000e-08 -3 2.401500e-08 3
+ 2.406250e-08 3 2.407750e-08 -3
+ 2.418750e-08 -3 2.420250e-08 1
+ 2.425000e-08 1 2.426500e-08 -3
+ 2.437500e-08 -3 2.439000e-08 3
+ 2.450000e-08 3 2.451500e-08 -3
+ 2.456250e-08 -3 2.457750e-08 1
+ 2.468750e-08 1 2.470250e-08 -3
+ 2.475000e-08 -3 2.476500e-08 3
+ 2.481250e-08 3 2.482750e-08 -3
+ 2.487500e-08 -3 2.489000e-08 3
+ 2.493750e-08 3 2.495250e-08 1
+ 2.500000e-08 1 2.501500e-08 -3
+ 2.506250e-08 -3 2.507750e-08 1
+ 2.512500e-08 1 2.514000e-08 3
+ 2.531250e-08 3 2.532750e-08 -1
+ 2.537500e-08 -1 2.539000e-08 1
+ 2.550000e-08 1 2.551500e-08 -1
+ 2.556250e-08 -1 2.557750e-08 -3
+ 2.568750e-08 -3 2.570250e-08 1
+ 2.575000e-08 1 2.576500e-08 3
+ 2.581250e-08 3 2.582750e-08 -3
+ 2.587500e-08 -3 2.589000e-08 3
+ 2.593750e-08 3 2.595250e-08 -1
+ 2.600000e-08 -1 2.601500e-08 -3
+ 2.606250e-08 -3 2.607750e-08 1
+ 2.612500e-08 1 2.614000e-08 -1
+ 2.618750e-08 -1 2.620250e-08 3
+ 2.631250e-08 3 2.632750e-08 1
+ 2.637500e-08 1 2.639000e-08 -1
+ 2.643750e-08 -1 2.645250e-08 1
+ 2.650000e-08 1 2.651500e-08 3
+ 2.656250e-08 3 2.657750e-08 1
+ 2.662500e-08 1 2.664000e-08 -3
+ 2.668750e-08 -3 2.670250e-08 -1
+ 2.675000e-08 -1 2.676500e-08 3
+ 2.687500e-08 3 2.689000e-08 -1
+ 2.700000e-08 -1 2.701500e-08 1
+ 2.706250e-08 1 2.707750e-08 -1
+ 2.712500e-08 -1 2.714000e-08 1
+ 2.718750e-08 1 2.720250e-08 -3
+ 2.725000e-08 -3 2.726500e-08 1
+ 2.731250e-08 1 2.732750e-08 -3
+ 2.737500e-08 -3 2.739000e-08 3
+ 2.756250e-08 3 2.757750e-08 1
+ 2.775000e-08 1 2.776500e-08 3
+ 2.781250e-08 3 2.782750e-08 -3
+ 2.793750e-08 -3 2.795250e-08 -1
+ 2.800000e-08 -1 2.801500e-08 -3
+ 2.812500e-08 -3 2.814000e-08 -1
+ 2.818750e-08 -1 2.820250e-08 3
+ 2.825000e-08 3 2.826500e-08 -3
+ 2.831250e-08 -3 2.832750e-08 -1
+ 2.843750e-08 -1 2.845250e-08 -3
+ 2.850000e-08 -3 2.851500e-08 -1
+ 2.856250e-08 -1 2.857750e-08 1
+ 2.862500e-08 1 2.864000e-08 3
+ 2.868750e-08 3 2.870250e-08 -1
+ 2.875000e-08 -1 2.876500e-08 -3
+ 2.881250e-08 -3 2.882750e-08 -1
+ 2.893750e-08 -1 2.895250e-08 3
+ 2.900000e-08 3 2.901500e-08 -1
+ 2.906250e-08 -1 2.907750e-08 1
+ 2.912500e-08 1 2.914000e-08 -1
+ 2.925000e-08 -1 2.926500e-08 -3
+ 2.931250e-08 -3 2.932750e-08 1
+ 2.943750e-08 1 2.945250e-08 3
+ 2.956250e-08 3 2.957750e-08 -3
+ 2.962500e-08 -3 2.964000e-08 -1
+ 2.968750e-08 -1 2.970250e-08 1
+ 2.975000e-08 1 2.976500e-08 -3
+ 2.981250e-08 -3 2.982750e-08 -1
+ 2.987500e-08 -1 2.989000e-08 -3
+ 2.993750e-08 -3 2.995250e-08 3
+ 3.000000e-08 3 3.001500e-08 -1
+ 3.006250e-08 -1 3.007750e-08 3
+ 3.012500e-08 3 3.014000e-08 1
+ 3.018750e-08 1 3.020250e-08 -1
+ 3.031250e-08 -1 3.032750e-08 3
+ 3.037500e-08 3 3.039000e-08 1
+ 3.050000e-08 1 3.051500e-08 -1
+ 3.056250e-08 -1 3.057750e-08 3
+ 3.062500e-08 3 3.064000e-08 -3
+ 3.068750e-08 -3 3.070250e-08 1
+ 3.075000e-08 1 3.076500e-08 -1
+ 3.081250e-08 -1 3.082750e-08 -3
+ 3.087500e-08 -3 3.089000e-08 3
+ 3.093750e-08 3 3.095250e-08 1
+ 3.100000e-08 1 3.101500e-08 3
+ 3.106250e-08 3 3.107750e-08 1
+ 3.112500e-08 1 3.114000e-08 3
+ 3.118750e-08 3 3.120250e-08 -1
+ 3.125000e-08 -1 3.126500e-08 3
+ 3.131250e-08 3 3.132750e-08 -1
+ 3.156250e-08 -1 3.157750e-08 1
+ 3.175000e-08 1 3.176500e-08 -3
+ 3.193750e-08 -3 3.195250e-08 3
+ 3.200000e-08 3 3.201500e-08 -3
+ 3.212500e-08 -3 3.214000e-08 1
+ 3.218750e-08 1 3.220250e-08 -3
+ 3.231250e-08 -3 3.232750e-08 3
+ 3.243750e-08 3 3.245250e-08 -3
+ 3.250000e-08 -3 3.251500e-08 1
+ 3.262500e-08 1 3.264000e-08 -3
+ 3.268750e-08 -3 3.270250e-08 3
+ 3.275000e-08 3 3.276500e-08 -3
+ 3.281250e-08 -3 3.282750e-08 3
+ 3.287500e-08 3 3.289000e-08 1
+ 3.293750e-08 1 3.295250e-08 -3
+ 3.300000e-08 -3 3.301500e-08 1
+ 3.306250e-08 1 3.307750e-08 3
+ 3.325000e-08 3 3.326500e-08 -1
+ 3.331250e-08 -1 3.332750e-08 1
+ 3.343750e-08 1 3.345250e-08 -1
+ 3.350000e-08 -1 3.351500e-08 -3
+ 3.362500e-08 -3 3.364000e-08 1
+ 3.368750e-08 1 3.370250e-08 3
+ 3.375000e-08 3 3.376500e-08 -3
+ 3.381250e-08 -3 3.382750e-08 3
+ 3.387500e-08 3 3.389000e-08 -1
+ 3.393750e-08 -1 3.395250e-08 -3
+ 3.400000e-08 -3 3.401500e-08 1
+ 3.406250e-08 1 3.407750e-08 -1
+ 3.412500e-08 -1 3.414000e-08 3
+ 3.425000e-08 3 3.426500e-08 1
+ 3.431250e-08 1 3.432750e-08 -1
+ 3.437500e-08 -1 3.439000e-08 1
+ 3.443750e-08 1 3.445250e-08 3
+ 3.450000e-08 3 3.451500e-08 1
+ 3.456250e-08 1 3.457750e-08 -3
+ 3.462500e-08 -3 3.464000e-08 -1
+ 3.468750e-08 -1 3.470250e-08 3
+ 3.481250e-08 3 3.482750e-08 -1
+ 3.493750e-08 -1 3.495250e-08 1
+ 3.500000e-08 1 3.501500e-08 -1
+ 3.506250e-08 -1 3.507750e-08 1
+ 3.512500e-08 1 3.514000e-08 -3
+ 3.518750e-08 -3 3.520250e-08 1
+ 3.525000e-08 1 3.526500e-08 -3
+ 3.531250e-08 -3 3.532750e-08 3
+ 3.550000e-08 3 3.551500e-08 1
+ 3.568750e-08 1 3.570250e-08 3
+ 3.575000e-08 3 3.576500e-08 -3
+ 3.587500e-08 -3 3.589000e-08 -1
+ 3.593750e-08 -1 3.595250e-08 -3
+ 3.606250e-08 -3 3.607750e-08 -1
+ 3.612500e-08 -1 3.614000e-08 3
+ 3.618750e-08 3 3.620250e-08 -3
+ 3.625000e-08 -3 3.626500e-08 -1
+ 3.637500e-08 -1 3.639000e-08 -3
+ 3.643750e-08 -3 3.645250e-08 -1
+ 3.650000e-08 -1 3.651500e-08 1
+ 3.656250e-08 1 3.657750e-08 3
+ 3.662500e-08 3 3.664000e-08 -1
+ 3.668750e-08 -1 3.670250e-08 -3
+ 3.675000e-08 -3 3.676500e-08 -1
+ 3.687500e-08 -1 3.689000e-08 3
+ 3.693750e-08 3 3.695250e-08 -1
+ 3.700000e-08 -1 3.701500e-08 1
+ 3.706250e-08 1 3.707750e-08 -1
+ 3.718750e-08 -1 3.720250e-08 -3
+ 3.725000e-08 -3 3.726500e-08 1
+ 3.737500e-08 1 3.739000e-08 3
+ 3.750000e-08 3 3.751500e-08 -3
+ 3.756250e-08 -3 3.757750e-08 -1
+ 3.762500e-08 -1 3.764000e-08 1
+ 3.768750e-08 1 3.770250e-08 -3
+ 3.775000e-08 -3 3.776500e-08 -1
+ 3.781250e-08 -1 3.782750e-08 -3
+ 3.787500e-08 -3 3.789000e-08 3
+ 3.793750e-08 3 3.795250e-08 -1
+ 3.800000e-08 -1 3.801500e-08 3
+ 3.806250e-08 3 3.807750e-08 1
+ 3.812500e-08 1 3.814000e-08 -1
+ 3.825000e-08 -1 3.826500e-08 3
+ 3.831250e-08 3 3.832750e-08 1
+ 3.843750e-08 1 3.845250e-08 -1
+ 3.850000e-08 -1 3.851500e-08 3
+ 3.856250e-08 3 3.857750e-08 -3
+ 3.862500e-08 -3 3.864000e-08 1
+ 3.868750e-08 1 3.870250e-08 -1
+ 3.875000e-08 -1 3.876500e-08 -3
+ 3.881250e-08 -3 3.882750e-08 3
+ 3.887500e-08 3 3.889000e-08 1
+ 3.893750e-08 1 3.895250e-08 3
+ 3.900000e-08 3 3.901500e-08 1
+ 3.906250e-08 1 3.907750e-08 3
+ 3.912500e-08 3 3.914000e-08 -1
+ 3.918750e-08 -1 3.920250e-08 3
+ 3.925000e-08 3 3.926500e-08 -1
+ 3.950000e-08 -1 3.951500e-08 1
+ 3.968750e-08 1 3.970250e-08 -3
+ 3.987500e-08 -3 3.989000e-08 3
+ 3.993750e-08 3 3.995250e-08 -3
+ )
.ends tx_pattern
