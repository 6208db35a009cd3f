Band-pass differential network with output legs to ground, for the small-signal figures

* PORTS
vrfin_p rfin_p 0 dc 0 ac 1 portnum 1 z0 50
vrfin_n rfin_n 0 dc 0 ac 1 portnum 2 z0 50
vrfout_p rfout_p 0 dc 0 ac 1 portnum 3 z0 25
vrfout_n rfout_n 0 dc 0 ac 1 portnum 4 z0 25

* SERIES ARMS
rseries_p rfin_p rfout_p 20
rseries_n rfin_n rfout_n 20

* OUTPUT LEGS AND LINE TO LINE
rleg_p rfout_p 0 100
rleg_n rfout_n 0 100
rshunt rfout_p rfout_n 400
ltank rfout_p rfout_n 1n
ctank rfout_p rfout_n 2.8p

.control
set wr_singlescale
set wr_vecnames
sp lin 116 0.5e9 12e9
wrdata small_signal.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp dec 100 10e6 12.1e9
wrdata small_signal_cm.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
