Differential resistive network with a line-to-line trap for the 4-port S-parameter reading

* PORTS
vrfin_p rfin_p 0 dc 0 ac 1 portnum 1 z0 50
vrfin_n rfin_n 0 dc 0 ac 1 portnum 2 z0 50
vrfout_p rfout_p 0 dc 0 ac 1 portnum 3 z0 25
vrfout_n rfout_n 0 dc 0 ac 1 portnum 4 z0 25

* SERIES ARMS
rseries_p rfin_p rfout_p 20
rseries_n rfin_n rfout_n 20

* LINE TO LINE
rshunt rfout_p rfout_n 400
rtrap rfout_p trap 40
ltrap trap rfout_n 2n
ctrap trap rfout_n 0.5p

.control
set wr_singlescale
set wr_vecnames
sp lin 116 0.5e9 12e9
wrdata sparam_network.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp dec 100 10e6 12.1e9
wrdata sparam_network_cm.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
