* Model cards of veriloga/miller_ota.va for each corner of signoff/miller_ota.toml, written by
* veriloga/generate.py from the sizing record and the CI run at 61571d6.
* Corners without a card:
*   ss_hot_1v08: the follower's 40 dB window has no end at one of the step's levels, so the run gives no swing there
*   ss_hot_rbcs_1v08: the follower's 40 dB window has no end at one of the step's levels, so the run gives no swing there
.model miller_ota_tt miller_ota
+ gain_db=55.733
+ p1_hz=119251
+ p2_hz=1.08118e+08
+ p2_damping=0.7949
+ zero_hz=-6.353e+07
+ offset_v=0.000113264
+ cc=1.08e-12
+ rise_current=3.81108e-05
+ fall_current=4.87078e-05
+ source_current=0.000108013
+ supply_current=0.000211067
+ swing_low=0.139956
+ swing_high=0.470428
+ noise_white=1.1069e-08
+ noise_flicker=7.19998e-08
.model miller_ota_ss_hot miller_ota
+ gain_db=53.3907
+ p1_hz=114039
+ p2_hz=9.33298e+07
+ p2_damping=0.8209
+ zero_hz=-5.35e+07
+ offset_v=0.000181446
+ cc=1.08e-12
+ rise_current=3.57613e-05
+ fall_current=5.36039e-05
+ source_current=0.00012505
+ supply_current=0.000232284
+ swing_low=0.196131
+ swing_high=0.501206
+ noise_white=1.37999e-08
+ noise_flicker=8.65413e-08
.model miller_ota_ss_hot_rlow miller_ota
+ gain_db=53.0651
+ p1_hz=158662
+ p2_hz=1.05644e+08
+ p2_damping=0.8908
+ zero_hz=-8.117e+07
+ offset_v=0.00022262
+ cc=1.08e-12
+ rise_current=4.47988e-05
+ fall_current=6.17556e-05
+ source_current=0.000140468
+ supply_current=0.000267608
+ swing_low=0.206418
+ swing_high=0.513531
+ noise_white=1.31238e-08
+ noise_flicker=8.65262e-08
.model miller_ota_ss_cold miller_ota
+ gain_db=57.7394
+ p1_hz=71825.6
+ p2_hz=1.01681e+08
+ p2_damping=0.7925
+ zero_hz=-5.352e+07
+ offset_v=0.000140052
+ cc=1.08e-12
+ rise_current=2.22069e-05
+ fall_current=3.036e-05
+ source_current=6.88731e-05
+ supply_current=0.00013156
+ swing_low=0.0966916
+ swing_high=0.49433
+ noise_white=1.04722e-08
+ noise_flicker=6.37917e-08
.model miller_ota_ff_cold miller_ota
+ gain_db=57.1493
+ p1_hz=124350
+ p2_hz=1.18814e+08
+ p2_damping=0.8047
+ zero_hz=-7.815e+07
+ offset_v=5.75537e-05
+ cc=1.08e-12
+ rise_current=3.62364e-05
+ fall_current=4.21222e-05
+ source_current=9.01302e-05
+ supply_current=0.000182529
+ swing_low=0.107828
+ swing_high=0.42002
+ noise_white=9.3257e-09
+ noise_flicker=6.01014e-08
.model miller_ota_ff_hot miller_ota
+ gain_db=52.1447
+ p1_hz=207036
+ p2_hz=1.0832e+08
+ p2_damping=0.8442
+ zero_hz=-7.87e+07
+ offset_v=7.52268e-05
+ cc=1.08e-12
+ rise_current=5.28104e-05
+ fall_current=7.23419e-05
+ source_current=0.000164215
+ supply_current=0.000313482
+ swing_low=0.215021
+ swing_high=0.429744
+ noise_white=1.22884e-08
+ noise_flicker=8.05578e-08
.model miller_ota_sf_cold miller_ota
+ gain_db=57.146
+ p1_hz=97798.2
+ p2_hz=1.10187e+08
+ p2_damping=0.7991
+ zero_hz=-6.422e+07
+ offset_v=0.000128308
+ cc=1.08e-12
+ rise_current=2.8897e-05
+ fall_current=3.6074e-05
+ source_current=7.9325e-05
+ supply_current=0.000156321
+ swing_low=0.118663
+ swing_high=0.434325
+ noise_white=9.8891e-09
+ noise_flicker=6.20101e-08
.model miller_ota_fs_hot miller_ota
+ gain_db=53.2647
+ p1_hz=140578
+ p2_hz=9.95398e+07
+ p2_damping=0.833
+ zero_hz=-6.445e+07
+ offset_v=7.96224e-05
+ cc=1.08e-12
+ rise_current=4.14712e-05
+ fall_current=6.02022e-05
+ source_current=0.000139135
+ supply_current=0.000260876
+ swing_low=0.187488
+ swing_high=0.493464
+ noise_white=1.31686e-08
+ noise_flicker=8.38814e-08
.model miller_ota_sf_hot_rlow miller_ota
+ gain_db=51.8348
+ p1_hz=201247
+ p2_hz=1.0801e+08
+ p2_damping=0.8641
+ zero_hz=-7.963e+07
+ offset_v=0.00021206
+ cc=1.08e-12
+ rise_current=5.16455e-05
+ fall_current=6.8843e-05
+ source_current=0.000154883
+ supply_current=0.00029832
+ swing_low=0.237012
+ swing_high=0.445193
+ noise_white=1.26029e-08
+ noise_flicker=8.33072e-08
.model miller_ota_ss_hot_typ miller_ota
+ gain_db=53.2429
+ p1_hz=133800
+ p2_hz=9.92298e+07
+ p2_damping=0.8521
+ zero_hz=-6.519e+07
+ offset_v=0.000201259
+ cc=1.08e-12
+ rise_current=4.00894e-05
+ fall_current=5.76036e-05
+ source_current=0.000132721
+ supply_current=0.000249615
+ swing_low=0.201244
+ swing_high=0.507484
+ noise_white=1.34493e-08
+ noise_flicker=8.65252e-08
.model miller_ota_ff_room_rlow miller_ota
+ gain_db=55.4404
+ p1_hz=160138
+ p2_hz=1.17169e+08
+ p2_damping=0.8004
+ zero_hz=-7.756e+07
+ offset_v=6.84058e-05
+ cc=1.08e-12
+ rise_current=4.87732e-05
+ fall_current=5.80816e-05
+ source_current=0.000125472
+ supply_current=0.000251687
+ swing_low=0.148777
+ swing_high=0.434237
+ noise_white=1.03715e-08
+ noise_flicker=6.96415e-08
.model miller_ota_ss_room_rlow miller_ota
+ gain_db=55.6697
+ p1_hz=150525
+ p2_hz=1.17915e+08
+ p2_damping=0.8166
+ zero_hz=-7.82e+07
+ offset_v=0.000207667
+ cc=1.08e-12
+ rise_current=4.61044e-05
+ fall_current=5.71481e-05
+ source_current=0.00012534
+ supply_current=0.000247642
+ swing_low=0.150311
+ swing_high=0.524905
+ noise_white=1.05242e-08
+ noise_flicker=7.45427e-08
