.param
+ rm1= 0.105
+ rm2=0.140
+ rm3=0.040
+ rm4=0.056
+ rm5=0.0358
