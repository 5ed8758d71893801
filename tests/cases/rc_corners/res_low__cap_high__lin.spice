.param
+ cm1=1.0
