.param
+ rm1=0.125
+ rm2=0.125
+ rm3=0.047
