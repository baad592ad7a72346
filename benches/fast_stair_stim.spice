* fast_stair stimulus, written by benches/stimulus.py: do not edit
.param half=50n tstop=57.1000u
* clock, rising at every whole period from t = 0, with no edge in long idles
vclk clk_s 0 pwl(
+ 0.000n 0 0.500n {vdd} 50.000n {vdd} 50.500n 0 100.000n 0 100.500n {vdd} 150.000n {vdd} 150.500n 0
+ 200.000n 0 200.500n {vdd} 250.000n {vdd} 250.500n 0 300.000n 0 300.500n {vdd} 350.000n {vdd} 350.500n 0
+ 400.000n 0 400.500n {vdd} 450.000n {vdd} 450.500n 0 500.000n 0 500.500n {vdd} 550.000n {vdd} 550.500n 0
+ 600.000n 0 600.500n {vdd} 650.000n {vdd} 650.500n 0 700.000n 0 700.500n {vdd} 750.000n {vdd} 750.500n 0
+ 800.000n 0 800.500n {vdd} 850.000n {vdd} 850.500n 0 900.000n 0 900.500n {vdd} 950.000n {vdd} 950.500n 0
+ 1000.000n 0 1000.500n {vdd} 1050.000n {vdd} 1050.500n 0 1100.000n 0 1100.500n {vdd} 1150.000n {vdd} 1150.500n 0
+ 1200.000n 0 1200.500n {vdd} 1250.000n {vdd} 1250.500n 0 1300.000n 0 1300.500n {vdd} 1350.000n {vdd} 1350.500n 0
+ 1400.000n 0 1400.500n {vdd} 1450.000n {vdd} 1450.500n 0 1500.000n 0 1500.500n {vdd} 1550.000n {vdd} 1550.500n 0
+ 1600.000n 0 1600.500n {vdd} 1650.000n {vdd} 1650.500n 0 1700.000n 0 1700.500n {vdd} 1750.000n {vdd} 1750.500n 0
+ 1800.000n 0 1800.500n {vdd} 1850.000n {vdd} 1850.500n 0 1900.000n 0 1900.500n {vdd} 1950.000n {vdd} 1950.500n 0
+ 2000.000n 0 2000.500n {vdd} 2050.000n {vdd} 2050.500n 0 2100.000n 0 2100.500n {vdd} 2150.000n {vdd} 2150.500n 0
+ 2200.000n 0 2200.500n {vdd} 2250.000n {vdd} 2250.500n 0 2300.000n 0 2300.500n {vdd} 2350.000n {vdd} 2350.500n 0
+ 2400.000n 0 2400.500n {vdd} 2450.000n {vdd} 2450.500n 0 2500.000n 0 2500.500n {vdd} 2550.000n {vdd} 2550.500n 0
+ 2600.000n 0 2600.500n {vdd} 2650.000n {vdd} 2650.500n 0 2700.000n 0 2700.500n {vdd} 2750.000n {vdd} 2750.500n 0
+ 2800.000n 0 2800.500n {vdd} 2850.000n {vdd} 2850.500n 0 2900.000n 0 2900.500n {vdd} 2950.000n {vdd} 2950.500n 0
+ 3000.000n 0 3000.500n {vdd} 3050.000n {vdd} 3050.500n 0 3100.000n 0 3100.500n {vdd} 3150.000n {vdd} 3150.500n 0
+ 3200.000n 0 3200.500n {vdd} 3250.000n {vdd} 3250.500n 0 3300.000n 0 3300.500n {vdd} 3350.000n {vdd} 3350.500n 0
+ 3400.000n 0 3400.500n {vdd} 3450.000n {vdd} 3450.500n 0 3500.000n 0 3500.500n {vdd} 3550.000n {vdd} 3550.500n 0
+ 3600.000n 0 3600.500n {vdd} 3650.000n {vdd} 3650.500n 0 3700.000n 0 3700.500n {vdd} 3750.000n {vdd} 3750.500n 0
+ 3800.000n 0 3800.500n {vdd} 3850.000n {vdd} 3850.500n 0 3900.000n 0 3900.500n {vdd} 3950.000n {vdd} 3950.500n 0
+ 4000.000n 0 4000.500n {vdd} 4050.000n {vdd} 4050.500n 0 4100.000n 0 4100.500n {vdd} 4150.000n {vdd} 4150.500n 0
+ 4200.000n 0 4200.500n {vdd} 4250.000n {vdd} 4250.500n 0 4300.000n 0 4300.500n {vdd} 4350.000n {vdd} 4350.500n 0
+ 4400.000n 0 4400.500n {vdd} 4450.000n {vdd} 4450.500n 0 4500.000n 0 4500.500n {vdd} 4550.000n {vdd} 4550.500n 0
+ 4600.000n 0 4600.500n {vdd} 4650.000n {vdd} 4650.500n 0 4700.000n 0 4700.500n {vdd} 4750.000n {vdd} 4750.500n 0
+ 4800.000n 0 4800.500n {vdd} 4850.000n {vdd} 4850.500n 0 4900.000n 0 4900.500n {vdd} 4950.000n {vdd} 4950.500n 0
+ 5000.000n 0 5000.500n {vdd} 5050.000n {vdd} 5050.500n 0 5100.000n 0 5100.500n {vdd} 5150.000n {vdd} 5150.500n 0
+ 5200.000n 0 5200.500n {vdd} 5250.000n {vdd} 5250.500n 0 5300.000n 0 5300.500n {vdd} 5350.000n {vdd} 5350.500n 0
+ 5400.000n 0 5400.500n {vdd} 5450.000n {vdd} 5450.500n 0 5500.000n 0 5500.500n {vdd} 5550.000n {vdd} 5550.500n 0
+ 5600.000n 0 5600.500n {vdd} 5650.000n {vdd} 5650.500n 0 5700.000n 0 5700.500n {vdd} 5750.000n {vdd} 5750.500n 0
+ 5800.000n 0 5800.500n {vdd} 5850.000n {vdd} 5850.500n 0 5900.000n 0 5900.500n {vdd} 5950.000n {vdd} 5950.500n 0
+ 6000.000n 0 6000.500n {vdd} 6050.000n {vdd} 6050.500n 0 6100.000n 0 6100.500n {vdd} 6150.000n {vdd} 6150.500n 0
+ 6200.000n 0 6200.500n {vdd} 6250.000n {vdd} 6250.500n 0 6300.000n 0 6300.500n {vdd} 6350.000n {vdd} 6350.500n 0
+ 6400.000n 0 6400.500n {vdd} 6450.000n {vdd} 6450.500n 0 6500.000n 0 6500.500n {vdd} 6550.000n {vdd} 6550.500n 0
+ 6600.000n 0 6600.500n {vdd} 6650.000n {vdd} 6650.500n 0 6700.000n 0 6700.500n {vdd} 6750.000n {vdd} 6750.500n 0
+ 6800.000n 0 6800.500n {vdd} 6850.000n {vdd} 6850.500n 0 6900.000n 0 6900.500n {vdd} 6950.000n {vdd} 6950.500n 0
+ 7000.000n 0 7000.500n {vdd} 7050.000n {vdd} 7050.500n 0 7100.000n 0 7100.500n {vdd} 7150.000n {vdd} 7150.500n 0
+ 7200.000n 0 7200.500n {vdd} 7250.000n {vdd} 7250.500n 0 7300.000n 0 7300.500n {vdd} 7350.000n {vdd} 7350.500n 0
+ 7400.000n 0 7400.500n {vdd} 7450.000n {vdd} 7450.500n 0 7500.000n 0 7500.500n {vdd} 7550.000n {vdd} 7550.500n 0
+ 7600.000n 0 7600.500n {vdd} 7650.000n {vdd} 7650.500n 0 7700.000n 0 7700.500n {vdd} 7750.000n {vdd} 7750.500n 0
+ 7800.000n 0 7800.500n {vdd} 7850.000n {vdd} 7850.500n 0 7900.000n 0 7900.500n {vdd} 7950.000n {vdd} 7950.500n 0
+ 8000.000n 0 8000.500n {vdd} 8050.000n {vdd} 8050.500n 0 8100.000n 0 8100.500n {vdd} 8150.000n {vdd} 8150.500n 0
+ 8200.000n 0 8200.500n {vdd} 8250.000n {vdd} 8250.500n 0 8300.000n 0 8300.500n {vdd} 8350.000n {vdd} 8350.500n 0
+ 8400.000n 0 8400.500n {vdd} 8450.000n {vdd} 8450.500n 0 8500.000n 0 8500.500n {vdd} 8550.000n {vdd} 8550.500n 0
+ 8600.000n 0 8600.500n {vdd} 8650.000n {vdd} 8650.500n 0 8700.000n 0 8700.500n {vdd} 8750.000n {vdd} 8750.500n 0
+ 8800.000n 0 8800.500n {vdd} 8850.000n {vdd} 8850.500n 0 8900.000n 0 8900.500n {vdd} 8950.000n {vdd} 8950.500n 0
+ 9000.000n 0 9000.500n {vdd} 9050.000n {vdd} 9050.500n 0 9100.000n 0 9100.500n {vdd} 9150.000n {vdd} 9150.500n 0
+ 9200.000n 0 9200.500n {vdd} 9250.000n {vdd} 9250.500n 0 9300.000n 0 9300.500n {vdd} 9350.000n {vdd} 9350.500n 0
+ 9400.000n 0 9400.500n {vdd} 9450.000n {vdd} 9450.500n 0 9500.000n 0 9500.500n {vdd} 9550.000n {vdd} 9550.500n 0
+ 9600.000n 0 9600.500n {vdd} 9650.000n {vdd} 9650.500n 0 9700.000n 0 9700.500n {vdd} 9750.000n {vdd} 9750.500n 0
+ 9800.000n 0 9800.500n {vdd} 9850.000n {vdd} 9850.500n 0 9900.000n 0 9900.500n {vdd} 9950.000n {vdd} 9950.500n 0
+ 10000.000n 0 10000.500n {vdd} 10050.000n {vdd} 10050.500n 0 10100.000n 0 10100.500n {vdd} 10150.000n {vdd} 10150.500n 0
+ 10200.000n 0 10200.500n {vdd} 10250.000n {vdd} 10250.500n 0 10300.000n 0 10300.500n {vdd} 10350.000n {vdd} 10350.500n 0
+ 10400.000n 0 10400.500n {vdd} 10450.000n {vdd} 10450.500n 0 10500.000n 0 10500.500n {vdd} 10550.000n {vdd} 10550.500n 0
+ 10600.000n 0 10600.500n {vdd} 10650.000n {vdd} 10650.500n 0 10700.000n 0 10700.500n {vdd} 10750.000n {vdd} 10750.500n 0
+ 10800.000n 0 10800.500n {vdd} 10850.000n {vdd} 10850.500n 0 10900.000n 0 10900.500n {vdd} 10950.000n {vdd} 10950.500n 0
+ 11000.000n 0 11000.500n {vdd} 11050.000n {vdd} 11050.500n 0 11100.000n 0 11100.500n {vdd} 11150.000n {vdd} 11150.500n 0
+ 11200.000n 0 11200.500n {vdd} 11250.000n {vdd} 11250.500n 0 11300.000n 0 11300.500n {vdd} 11350.000n {vdd} 11350.500n 0
+ 11400.000n 0 11400.500n {vdd} 11450.000n {vdd} 11450.500n 0 11500.000n 0 11500.500n {vdd} 11550.000n {vdd} 11550.500n 0
+ 11600.000n 0 11600.500n {vdd} 11650.000n {vdd} 11650.500n 0 11700.000n 0 11700.500n {vdd} 11750.000n {vdd} 11750.500n 0
+ 11800.000n 0 11800.500n {vdd} 11850.000n {vdd} 11850.500n 0 11900.000n 0 11900.500n {vdd} 11950.000n {vdd} 11950.500n 0
+ 12000.000n 0 12000.500n {vdd} 12050.000n {vdd} 12050.500n 0 12100.000n 0 12100.500n {vdd} 12150.000n {vdd} 12150.500n 0
+ 12200.000n 0 12200.500n {vdd} 12250.000n {vdd} 12250.500n 0 12300.000n 0 12300.500n {vdd} 12350.000n {vdd} 12350.500n 0
+ 12400.000n 0 12400.500n {vdd} 12450.000n {vdd} 12450.500n 0 12500.000n 0 12500.500n {vdd} 12550.000n {vdd} 12550.500n 0
+ 12600.000n 0 12600.500n {vdd} 12650.000n {vdd} 12650.500n 0 12700.000n 0 12700.500n {vdd} 12750.000n {vdd} 12750.500n 0
+ 12800.000n 0 12800.500n {vdd} 12850.000n {vdd} 12850.500n 0 12900.000n 0 12900.500n {vdd} 12950.000n {vdd} 12950.500n 0
+ 13000.000n 0 13000.500n {vdd} 13050.000n {vdd} 13050.500n 0 13100.000n 0 13100.500n {vdd} 13150.000n {vdd} 13150.500n 0
+ 13200.000n 0 13200.500n {vdd} 13250.000n {vdd} 13250.500n 0 13300.000n 0 13300.500n {vdd} 13350.000n {vdd} 13350.500n 0
+ 13400.000n 0 13400.500n {vdd} 13450.000n {vdd} 13450.500n 0 13500.000n 0 13500.500n {vdd} 13550.000n {vdd} 13550.500n 0
+ 13600.000n 0 13600.500n {vdd} 13650.000n {vdd} 13650.500n 0 13700.000n 0 13700.500n {vdd} 13750.000n {vdd} 13750.500n 0
+ 13800.000n 0 13800.500n {vdd} 13850.000n {vdd} 13850.500n 0 13900.000n 0 13900.500n {vdd} 13950.000n {vdd} 13950.500n 0
+ 14000.000n 0 14000.500n {vdd} 14050.000n {vdd} 14050.500n 0 14100.000n 0 14100.500n {vdd} 14150.000n {vdd} 14150.500n 0
+ 14200.000n 0 14200.500n {vdd} 14250.000n {vdd} 14250.500n 0 14300.000n 0 14300.500n {vdd} 14350.000n {vdd} 14350.500n 0
+ 14400.000n 0 14400.500n {vdd} 14450.000n {vdd} 14450.500n 0 14500.000n 0 14500.500n {vdd} 14550.000n {vdd} 14550.500n 0
+ 14600.000n 0 14600.500n {vdd} 14650.000n {vdd} 14650.500n 0 14700.000n 0 14700.500n {vdd} 14750.000n {vdd} 14750.500n 0
+ 14800.000n 0 14800.500n {vdd} 14850.000n {vdd} 14850.500n 0 14900.000n 0 14900.500n {vdd} 14950.000n {vdd} 14950.500n 0
+ 15000.000n 0 15000.500n {vdd} 15050.000n {vdd} 15050.500n 0 15100.000n 0 15100.500n {vdd} 15150.000n {vdd} 15150.500n 0
+ 15200.000n 0 15200.500n {vdd} 15250.000n {vdd} 15250.500n 0 15300.000n 0 15300.500n {vdd} 15350.000n {vdd} 15350.500n 0
+ 15400.000n 0 15400.500n {vdd} 15450.000n {vdd} 15450.500n 0 32600.000n 0 32600.500n {vdd} 32650.000n {vdd} 32650.500n 0
+ 32700.000n 0 32700.500n {vdd} 32750.000n {vdd} 32750.500n 0 32800.000n 0 32800.500n {vdd} 32850.000n {vdd} 32850.500n 0
+ 32900.000n 0 32900.500n {vdd} 32950.000n {vdd} 32950.500n 0 33000.000n 0 33000.500n {vdd} 33050.000n {vdd} 33050.500n 0
+ 33100.000n 0 33100.500n {vdd} 33150.000n {vdd} 33150.500n 0 33200.000n 0 33200.500n {vdd} 33250.000n {vdd} 33250.500n 0
+ 33300.000n 0 33300.500n {vdd} 33350.000n {vdd} 33350.500n 0 33400.000n 0 33400.500n {vdd} 33450.000n {vdd} 33450.500n 0
+ 33500.000n 0 33500.500n {vdd} 33550.000n {vdd} 33550.500n 0 33600.000n 0 33600.500n {vdd} 33650.000n {vdd} 33650.500n 0
+ 33700.000n 0 33700.500n {vdd} 33750.000n {vdd} 33750.500n 0 33800.000n 0 33800.500n {vdd} 33850.000n {vdd} 33850.500n 0
+ 33900.000n 0 33900.500n {vdd} 33950.000n {vdd} 33950.500n 0 34000.000n 0 34000.500n {vdd} 34050.000n {vdd} 34050.500n 0
+ 34100.000n 0 34100.500n {vdd} 34150.000n {vdd} 34150.500n 0 34200.000n 0 34200.500n {vdd} 34250.000n {vdd} 34250.500n 0
+ 34300.000n 0 34300.500n {vdd} 34350.000n {vdd} 34350.500n 0 34400.000n 0 34400.500n {vdd} 34450.000n {vdd} 34450.500n 0
+ 34500.000n 0 34500.500n {vdd} 34550.000n {vdd} 34550.500n 0 34600.000n 0 34600.500n {vdd} 34650.000n {vdd} 34650.500n 0
+ 34700.000n 0 34700.500n {vdd} 34750.000n {vdd} 34750.500n 0 34800.000n 0 34800.500n {vdd} 34850.000n {vdd} 34850.500n 0
+ 34900.000n 0 34900.500n {vdd} 34950.000n {vdd} 34950.500n 0 35000.000n 0 35000.500n {vdd} 35050.000n {vdd} 35050.500n 0
+ 35100.000n 0 35100.500n {vdd} 35150.000n {vdd} 35150.500n 0 35200.000n 0 35200.500n {vdd} 35250.000n {vdd} 35250.500n 0
+ 35300.000n 0 35300.500n {vdd} 35350.000n {vdd} 35350.500n 0 35400.000n 0 35400.500n {vdd} 35450.000n {vdd} 35450.500n 0
+ 35500.000n 0 35500.500n {vdd} 35550.000n {vdd} 35550.500n 0 35600.000n 0 35600.500n {vdd} 35650.000n {vdd} 35650.500n 0
+ 35700.000n 0 35700.500n {vdd} 35750.000n {vdd} 35750.500n 0 35800.000n 0 35800.500n {vdd} 35850.000n {vdd} 35850.500n 0
+ 35900.000n 0 35900.500n {vdd} 35950.000n {vdd} 35950.500n 0 36000.000n 0 36000.500n {vdd} 36050.000n {vdd} 36050.500n 0
+ 36100.000n 0 36100.500n {vdd} 36150.000n {vdd} 36150.500n 0 36200.000n 0 36200.500n {vdd} 36250.000n {vdd} 36250.500n 0
+ 36300.000n 0 36300.500n {vdd} 36350.000n {vdd} 36350.500n 0 36400.000n 0 36400.500n {vdd} 36450.000n {vdd} 36450.500n 0
+ 36500.000n 0 36500.500n {vdd} 36550.000n {vdd} 36550.500n 0 36600.000n 0 36600.500n {vdd} 36650.000n {vdd} 36650.500n 0
+ 36700.000n 0 36700.500n {vdd} 36750.000n {vdd} 36750.500n 0 53900.000n 0 53900.500n {vdd} 53950.000n {vdd} 53950.500n 0
+ 54000.000n 0 54000.500n {vdd} 54050.000n {vdd} 54050.500n 0 54100.000n 0 54100.500n {vdd} 54150.000n {vdd} 54150.500n 0
+ 54200.000n 0 54200.500n {vdd} 54250.000n {vdd} 54250.500n 0 54300.000n 0 54300.500n {vdd} 54350.000n {vdd} 54350.500n 0
+ 54400.000n 0 54400.500n {vdd} 54450.000n {vdd} 54450.500n 0 54500.000n 0 54500.500n {vdd} 54550.000n {vdd} 54550.500n 0
+ 54600.000n 0 54600.500n {vdd} 54650.000n {vdd} 54650.500n 0 54700.000n 0 54700.500n {vdd} 54750.000n {vdd} 54750.500n 0
+ 54800.000n 0 54800.500n {vdd} 54850.000n {vdd} 54850.500n 0 54900.000n 0 54900.500n {vdd} 54950.000n {vdd} 54950.500n 0
+ 55000.000n 0 55000.500n {vdd} 55050.000n {vdd} 55050.500n 0 55100.000n 0 55100.500n {vdd} 55150.000n {vdd} 55150.500n 0
+ 55200.000n 0 55200.500n {vdd} 55250.000n {vdd} 55250.500n 0 55300.000n 0 55300.500n {vdd} 55350.000n {vdd} 55350.500n 0
+ 55400.000n 0 55400.500n {vdd} 55450.000n {vdd} 55450.500n 0 55500.000n 0 55500.500n {vdd} 55550.000n {vdd} 55550.500n 0
+ 55600.000n 0 55600.500n {vdd} 55650.000n {vdd} 55650.500n 0 55700.000n 0 55700.500n {vdd} 55750.000n {vdd} 55750.500n 0
+ 55800.000n 0 55800.500n {vdd} 55850.000n {vdd} 55850.500n 0 55900.000n 0 55900.500n {vdd} 55950.000n {vdd} 55950.500n 0
+ 56000.000n 0 56000.500n {vdd} 56050.000n {vdd} 56050.500n 0 56100.000n 0 56100.500n {vdd} 56150.000n {vdd} 56150.500n 0
+ 56200.000n 0 56200.500n {vdd} 56250.000n {vdd} 56250.500n 0 56300.000n 0 56300.500n {vdd} 56350.000n {vdd} 56350.500n 0
+ 56400.000n 0 56400.500n {vdd} 56450.000n {vdd} 56450.500n 0 56500.000n 0 56500.500n {vdd} 56550.000n {vdd} 56550.500n 0
+ 56600.000n 0 56600.500n {vdd} 56650.000n {vdd} 56650.500n 0 56700.000n 0 56700.500n {vdd} 56750.000n {vdd} 56750.500n 0
+ 56800.000n 0 56800.500n {vdd} 56850.000n {vdd} 56850.500n 0 56900.000n 0 56900.500n {vdd} 56950.000n {vdd} 56950.500n 0
+ 57000.000n 0 57000.500n {vdd} 57050.000n {vdd} 57050.500n 0)
* clock enable, gating the clock through a kit and2 in the bench: low in long idles
vclkrun clk_run_s 0 pwl(0.000n {vdd} 15475.000n {vdd} 15475.500n 0 32575.000n 0 32575.500n {vdd} 36775.000n {vdd} 36775.500n 0 53875.000n 0 53875.500n {vdd})
* reset released at the first falling edge
vrst rst_s 0 pwl(0 0 50.000n 0 50.500n {vdd})
vmode mode_s 0 {vdd}
* start, one period wide, rising shortly before the sampling edge
vstart start_s 0 pwl(0.000n 0 1480.000n 0 1480.500n {vdd} 1580.000n {vdd} 1580.500n 0 2780.000n 0 2780.500n {vdd} 2880.000n {vdd} 2880.500n 0 4080.000n 0 4080.500n {vdd} 4180.000n {vdd} 4180.500n 0 5380.000n 0 5380.500n {vdd} 5480.000n {vdd} 5480.500n 0 6680.000n 0 6680.500n {vdd} 6780.000n {vdd} 6780.500n 0 7980.000n 0 7980.500n {vdd} 8080.000n {vdd} 8080.500n 0 9280.000n 0 9280.500n {vdd} 9380.000n {vdd} 9380.500n 0 10580.000n 0 10580.500n {vdd} 10680.000n {vdd} 10680.500n 0 11880.000n 0 11880.500n {vdd} 11980.000n {vdd} 11980.500n 0 13180.000n 0 13180.500n {vdd} 13280.000n {vdd} 13280.500n 0 34480.000n 0 34480.500n {vdd} 34580.000n {vdd} 34580.500n 0 55780.000n 0 55780.500n {vdd} 55880.000n {vdd} 55880.500n 0)
* pixel follower gate: the reset level (set by the deck), and the signal steps below it after
* phi_r opens
vgreset pix_gr 0 dc 2.316
vgate pix_gw pix_gr pwl(0.000n 0 4260.000n 0 4265.000n 0 4500.000n 0 4505.000n 0 5560.000n 0 5565.000n -0.59737 5800.000n -0.59737 5805.000n 0 6860.000n 0 6865.000n -0.085339 7100.000n -0.085339 7105.000n 0 8160.000n 0 8165.000n -0.51203 8400.000n -0.51203 8405.000n 0 9460.000n 0 9465.000n -0.17068 9700.000n -0.17068 9705.000n 0 10760.000n 0 10765.000n -0.42669 11000.000n -0.42669 11005.000n 0 12060.000n 0 12065.000n -0.25602 12300.000n -0.25602 12305.000n 0 13360.000n 0 13365.000n -0.34136 13600.000n -0.34136 13605.000n 0)
* conversions about the MSB transition: a window times the step that the deck sets
vwindow window 0 pwl(0.000n 0 1660.000n 0 1665.000n 1 1900.000n 1 1905.000n 0 2960.000n 0 2965.000n 1 3200.000n 1 3205.000n 0 34660.000n 0 34665.000n 1 34900.000n 1 34905.000n 0 55960.000n 0 55965.000n 1 56200.000n 1 56205.000n 0)
vpair pair_step 0 dc 0
bpair pix_gs pix_gw v = v(window) * v(pair_step)
* for the deck's searches
.csparam reset_v=0.95 gate_guess=2.316 follower_gain=0.837
.csparam gate_stop0=4e-07 gate_stop1=8e-07 gate_stop2=1.2e-06
.csparam probes=2 half_guess=0.267 pair_lsb=0.0022
.csparam search0_b9=1.948e-06 search0_look=1.998e-06 search0_stop=2.02e-06
.csparam search1_b9=3.248e-06 search1_look=3.298e-06 search1_stop=3.32e-06
.csparam pair_low_stop=3.492e-05
