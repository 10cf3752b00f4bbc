vsignal source 0 dc 1 ac 1
xseries source control 0 rppd w=10u l=100u
xshunt control 0 0 rppd w=10u l=300u
