# False loss-of-reference flags at N just above 5

The modulator held ratio 8 only during band search. During the regulator's wait and tdc_cal it dithered the ratio between 4 and 7 around N, so at N = 5.05 the divider took ratio 4 twice in a row now and then. The detector samples the reference's edge count on the divider output halved and flags a loss when two samples agree, which happens once two divider cycles last less than a reference period. At ratio 4 that limit is 0.8 GHz. With the DCO at 0.874 GHz at its reset codes, the fitted model's figure at ff, the logic bench counted 15 false flags and locked 18.2 us after supply_good (fast_dco_n5p05). With the fast line of cold_fast, tdc_cal ran longer, 58 flags came and there was no lock in 30 us (fast_dco_n5p05_fast_line). A DCO at 0.83 GHz raised 8 flags and did not lock either (fast_dco_n5p05_slower).

The sequencer now holds ratio 8 from the regulator's wait, where the DCO starts, through calibration and the search, and through a reference check that resumes one of those states. The limit rises to 1.6 GHz, which leaves the 0.874 GHz of the ff model 83% below it. The three cases now raise no flag and lock in 16.0 to 16.3 us (logic bench, behavioural model in Icarus).
