.param
+ rp1=55.80
+ rm1=0.145
+ rm2=0.130
+ rm3=0.056
+ rm4=0.050
