* weyref bias trim
* typed out by spice/gen_biastrim.py

.subckt weyref_biastrim VDD VSS GP GPC GC IBO BT3 BT2 BT1 BT0

* IP copy
* four core units in series for about IP/4
xmpp1 pp1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp2 pp2 GP pp1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp3 pp3 GP pp2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp4 pp4 GP pp3 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmppc NB GPC pp4 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* IC copy
xmpc1 pc1 GC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc2 pc2 GC pc1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc3 pc3 GC pc2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc4 pc4 GC pc3 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpcc NB GPC pc4 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sum mirror, 2 : 1
xmnd1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmno GB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output gate line
* 10 diode units put code 0111 near 20 nA
* every unit is two w=2 l=20 devices in series for a flat output over the IBO range
xmpd1a ud1 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd1b GB GB ud1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd2a ud2 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd2b GB GB ud2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd3a ud3 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd3b GB GB ud3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd4a ud4 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd4b GB GB ud4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd5a ud5 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd5b GB GB ud5 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd6a ud6 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd6b GB GB ud6 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd7a ud7 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd7b GB GB ud7 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd8a ud8 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd8b GB GB ud8 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd9a ud9 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd9b GB GB ud9 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd10a ud10 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd10b GB GB ud10 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed 15 units
* each unit has its own switch, so that every unit sees the same drain voltage
* and the code steps stay exact count ratios
xmpf1a uf1 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf1b df1 GB uf1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf1 IBO VSS df1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpf2a uf2 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf2b df2 GB uf2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf2 IBO VSS df2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpf3a uf3 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf3b df3 GB uf3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf3 IBO VSS df3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpf4a uf4 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf4b df4 GB uf4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf4 IBO VSS df4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpf5a uf5 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf5b df5 GB uf5 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf5 IBO VSS df5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpf6a uf6 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf6b df6 GB uf6 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf6 IBO VSS df6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpf7a uf7 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf7b df7 GB uf7 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf7 IBO VSS df7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpf8a uf8 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf8b df8 GB uf8 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf8 IBO VSS df8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpf9a uf9 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf9b df9 GB uf9 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf9 IBO VSS df9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpf10a uf10 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf10b df10 GB uf10 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf10 IBO VSS df10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpf11a uf11 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf11b df11 GB uf11 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf11 IBO VSS df11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpf12a uf12 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf12b df12 GB uf12 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf12 IBO VSS df12 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpf13a uf13 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf13b df13 GB uf13 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf13 IBO VSS df13 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpf14a uf14 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf14b df14 GB uf14 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf14 IBO VSS df14 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpf15a uf15 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf15b df15 GB uf15 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf15 IBO VSS df15 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0, 1 unit
xminvp0 gsw0 BT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvn0 gsw0 BT0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb0_1a ub0_1 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb0_1b db0_1 GB ub0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb0_1 IBO gsw0 db0_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units
xminvp1 gsw1 BT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvn1 gsw1 BT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb1_1a ub1_1 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb1_1b db1_1 GB ub1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb1_1 IBO gsw1 db1_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb1_2a ub1_2 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb1_2b db1_2 GB ub1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb1_2 IBO gsw1 db1_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 units
xminvp2 gsw2 BT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvn2 gsw2 BT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb2_1a ub2_1 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb2_1b db2_1 GB ub2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb2_1 IBO gsw2 db2_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb2_2a ub2_2 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb2_2b db2_2 GB ub2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb2_2 IBO gsw2 db2_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb2_3a ub2_3 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb2_3b db2_3 GB ub2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb2_3 IBO gsw2 db2_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb2_4a ub2_4 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb2_4b db2_4 GB ub2_4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb2_4 IBO gsw2 db2_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3, 8 units
xminvp3 gsw3 BT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvn3 gsw3 BT3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb3_1a ub3_1 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb3_1b db3_1 GB ub3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb3_1 IBO gsw3 db3_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb3_2a ub3_2 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb3_2b db3_2 GB ub3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb3_2 IBO gsw3 db3_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb3_3a ub3_3 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb3_3b db3_3 GB ub3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb3_3 IBO gsw3 db3_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb3_4a ub3_4 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb3_4b db3_4 GB ub3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb3_4 IBO gsw3 db3_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb3_5a ub3_5 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb3_5b db3_5 GB ub3_5 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb3_5 IBO gsw3 db3_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb3_6a ub3_6 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb3_6b db3_6 GB ub3_6 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb3_6 IBO gsw3 db3_6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb3_7a ub3_7 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb3_7b db3_7 GB ub3_7 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb3_7 IBO gsw3 db3_7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb3_8a ub3_8 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb3_8b db3_8 GB ub3_8 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb3_8 IBO gsw3 db3_8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate line bypass
xcgb GB VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcnb NB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads
cw_pp1 pp1 VSS 5f
cw_pp2 pp2 VSS 5f
cw_pp3 pp3 VSS 5f
cw_pp4 pp4 VSS 5f
cw_pc1 pc1 VSS 5f
cw_pc2 pc2 VSS 5f
cw_pc3 pc3 VSS 5f
cw_pc4 pc4 VSS 5f
cw_nb NB VSS 5f
cw_gb GB VSS 5f
cw_ud1 ud1 VSS 5f
cw_ud2 ud2 VSS 5f
cw_ud3 ud3 VSS 5f
cw_ud4 ud4 VSS 5f
cw_ud5 ud5 VSS 5f
cw_ud6 ud6 VSS 5f
cw_ud7 ud7 VSS 5f
cw_ud8 ud8 VSS 5f
cw_ud9 ud9 VSS 5f
cw_ud10 ud10 VSS 5f
cw_uf1 uf1 VSS 5f
cw_df1 df1 VSS 5f
cw_uf2 uf2 VSS 5f
cw_df2 df2 VSS 5f
cw_uf3 uf3 VSS 5f
cw_df3 df3 VSS 5f
cw_uf4 uf4 VSS 5f
cw_df4 df4 VSS 5f
cw_uf5 uf5 VSS 5f
cw_df5 df5 VSS 5f
cw_uf6 uf6 VSS 5f
cw_df6 df6 VSS 5f
cw_uf7 uf7 VSS 5f
cw_df7 df7 VSS 5f
cw_uf8 uf8 VSS 5f
cw_df8 df8 VSS 5f
cw_uf9 uf9 VSS 5f
cw_df9 df9 VSS 5f
cw_uf10 uf10 VSS 5f
cw_df10 df10 VSS 5f
cw_uf11 uf11 VSS 5f
cw_df11 df11 VSS 5f
cw_uf12 uf12 VSS 5f
cw_df12 df12 VSS 5f
cw_uf13 uf13 VSS 5f
cw_df13 df13 VSS 5f
cw_uf14 uf14 VSS 5f
cw_df14 df14 VSS 5f
cw_uf15 uf15 VSS 5f
cw_df15 df15 VSS 5f
cw_gsw0 gsw0 VSS 5f
cw_ub0_1 ub0_1 VSS 5f
cw_db0_1 db0_1 VSS 5f
cw_gsw1 gsw1 VSS 5f
cw_ub1_1 ub1_1 VSS 5f
cw_db1_1 db1_1 VSS 5f
cw_ub1_2 ub1_2 VSS 5f
cw_db1_2 db1_2 VSS 5f
cw_gsw2 gsw2 VSS 5f
cw_ub2_1 ub2_1 VSS 5f
cw_db2_1 db2_1 VSS 5f
cw_ub2_2 ub2_2 VSS 5f
cw_db2_2 db2_2 VSS 5f
cw_ub2_3 ub2_3 VSS 5f
cw_db2_3 db2_3 VSS 5f
cw_ub2_4 ub2_4 VSS 5f
cw_db2_4 db2_4 VSS 5f
cw_gsw3 gsw3 VSS 5f
cw_ub3_1 ub3_1 VSS 5f
cw_db3_1 db3_1 VSS 5f
cw_ub3_2 ub3_2 VSS 5f
cw_db3_2 db3_2 VSS 5f
cw_ub3_3 ub3_3 VSS 5f
cw_db3_3 db3_3 VSS 5f
cw_ub3_4 ub3_4 VSS 5f
cw_db3_4 db3_4 VSS 5f
cw_ub3_5 ub3_5 VSS 5f
cw_db3_5 db3_5 VSS 5f
cw_ub3_6 ub3_6 VSS 5f
cw_db3_6 db3_6 VSS 5f
cw_ub3_7 ub3_7 VSS 5f
cw_db3_7 db3_7 VSS 5f
cw_ub3_8 ub3_8 VSS 5f
cw_db3_8 db3_8 VSS 5f

.ends weyref_biastrim
