.param
+ rm1=0.1x25
+ rm2=0.125
+ rm3=0.047
+ rm4=0.047
