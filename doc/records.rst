Records
=======

Written by doc/records.py from the runs in build/records, on commit 0822a5d; make records and make mismatch100 rerun them. These runs are too long for CI, and nothing here gates it. The core is drawn and extracted in every run; the other blocks are schematics.

THD against amplitude and frequency
-----------------------------------

The curves come from the behavioural model, with its parameters from the model bench at each corner (make records, extracted core, the best code of each corner); the points come from the whole filter on transistors (bench thd_points of the same run: a transient of 1 us and two periods, at most 0.5 ns a step). THD is taken at OUT, with harmonics 2 to 5 in the model and 2 to 9 on transistors. The specification's limit, -38 dB, holds at 400 mVpp and 2 MHz only; the other points are a record.

.. list-table::
   :header-rows: 1

   * - Corner
     - Point
     - Model (dB)
     - Transistors (dB)
     - Model less transistors (dB)
   * - tt
     - 100 mVpp, 2 MHz
     - -60.5
     - -58.3
     - -2.2
   * - tt
     - 400 mVpp, 2 MHz
     - -48.0
     - -45.6
     - -2.4
   * - tt
     - 800 mVpp, 2 MHz
     - -40.1
     - -37.4
     - -2.7
   * - tt
     - 400 mVpp, 0.5 MHz
     - -57.6
     - -56.8
     - -0.8
   * - tt
     - 400 mVpp, 1 MHz
     - -54.4
     - -52.7
     - -1.7
   * - tt
     - 400 mVpp, 5 MHz
     - -39.5
     - -36.3
     - -3.2
   * - ss_hot
     - 100 mVpp, 2 MHz
     - -54.9
     - -54.1
     - -0.8
   * - ss_hot
     - 400 mVpp, 2 MHz
     - -41.1
     - -40.1
     - -1.1
   * - ss_hot
     - 800 mVpp, 2 MHz
     - -31.9
     - -31.8
     - -0.0
   * - ss_hot
     - 400 mVpp, 0.5 MHz
     - -42.1
     - -42.1
     - -0.0
   * - ss_hot
     - 400 mVpp, 1 MHz
     - -41.9
     - -41.5
     - -0.3
   * - ss_hot
     - 400 mVpp, 5 MHz
     - -40.2
     - -39.1
     - -1.2
   * - ss_cold
     - 100 mVpp, 2 MHz
     - -56.0
     - -54.9
     - -1.1
   * - ss_cold
     - 400 mVpp, 2 MHz
     - -43.1
     - -41.7
     - -1.4
   * - ss_cold
     - 800 mVpp, 2 MHz
     - -34.3
     - -32.8
     - -1.5
   * - ss_cold
     - 400 mVpp, 0.5 MHz
     - -47.3
     - -47.0
     - -0.3
   * - ss_cold
     - 400 mVpp, 1 MHz
     - -46.3
     - -45.5
     - -0.7
   * - ss_cold
     - 400 mVpp, 5 MHz
     - -36.5
     - -34.8
     - -1.7
   * - ff_cold
     - 100 mVpp, 2 MHz
     - -54.7
     - -53.6
     - -1.1
   * - ff_cold
     - 400 mVpp, 2 MHz
     - -42.2
     - -39.5
     - -2.7
   * - ff_cold
     - 800 mVpp, 2 MHz
     - -31.9
     - -27.1
     - -4.8
   * - ff_cold
     - 400 mVpp, 0.5 MHz
     - -57.3
     - -55.4
     - -1.9
   * - ff_cold
     - 400 mVpp, 1 MHz
     - -50.9
     - -48.6
     - -2.3
   * - ff_cold
     - 400 mVpp, 5 MHz
     - -32.8
     - -29.3
     - -3.5
   * - fs_hot
     - 100 mVpp, 2 MHz
     - -69.2
     - -63.5
     - -5.7
   * - fs_hot
     - 400 mVpp, 2 MHz
     - -54.3
     - -49.1
     - -5.2
   * - fs_hot
     - 800 mVpp, 2 MHz
     - -35.3
     - -31.9
     - -3.4
   * - fs_hot
     - 400 mVpp, 0.5 MHz
     - -62.5
     - -60.9
     - -1.6
   * - fs_hot
     - 400 mVpp, 1 MHz
     - -59.9
     - -56.1
     - -3.8
   * - fs_hot
     - 400 mVpp, 5 MHz
     - -46.9
     - -40.3
     - -6.7

.. image:: thd_records.png

Output noise density
--------------------

The noise density at OUT at each corner's best code: the whole filter's .noise on transistors and the model's sum of its sources, each source shaped by its own transfer to OUT (model bench of make records, extracted core). At tt the model's sources are drawn apart.

.. image:: noise_density.png

fo and Q against temperature and supply
---------------------------------------

The model bench at code 17 (the best code at tt, 3.3 V, 27 C): over temperature on the tt process at 3.3 V with R and C typical and on the ss process at 3.0 V with R and C high, and over the supply on the tt process at 27 C (make records, extracted core). fo and Q come from the model; the transistors' figures come from the same bench's AC run of the whole filter at the same point. The coefficient is the slope of a straight line through the model's fo, against fo at 27 C or 3.3 V.

tt, 3.3 V, R and C typical:

.. list-table::
   :header-rows: 1

   * - Point
     - fo, model (MHz)
     - fo, transistors (MHz)
     - Q, model
     - Q, transistors
     - fo error (%)
   * - temp = -40
     - 14.483
     - 14.439
     - 0.700
     - 0.710
     - 0.31
   * - temp = -15
     - 12.391
     - 12.385
     - 0.697
     - 0.707
     - 0.05
   * - temp = 10
     - 10.746
     - 10.762
     - 0.693
     - 0.704
     - 0.15
   * - temp = 27
     - 9.823
     - 9.845
     - 0.691
     - 0.703
     - 0.23
   * - temp = 50
     - 8.766
     - 8.795
     - 0.689
     - 0.701
     - 0.34
   * - temp = 85
     - 7.483
     - 7.521
     - 0.686
     - 0.698
     - 0.50

fo's coefficient at code 17, tt, 3.3 V, R and C typical: -0.565 %/K (model).

ss, 3.0 V, R and C high:

.. list-table::
   :header-rows: 1

   * - Point
     - fo, model (MHz)
     - fo, transistors (MHz)
     - Q, model
     - Q, transistors
     - fo error (%)
   * - temp = -40
     - 10.039
     - 10.065
     - 0.683
     - 0.693
     - 0.26
   * - temp = -15
     - 8.596
     - 8.628
     - 0.680
     - 0.690
     - 0.36
   * - temp = 10
     - 7.467
     - 7.508
     - 0.678
     - 0.688
     - 0.55
   * - temp = 27
     - 6.833
     - 6.869
     - 0.676
     - 0.687
     - 0.52
   * - temp = 50
     - 6.109
     - 6.144
     - 0.675
     - 0.686
     - 0.57
   * - temp = 85
     - 5.231
     - 5.267
     - 0.672
     - 0.684
     - 0.67

fo's coefficient at code 17, ss, 3.0 V, R and C high: -0.557 %/K (model).

tt, 27 C, R and C typical:

.. list-table::
   :header-rows: 1

   * - Point
     - fo, model (MHz)
     - fo, transistors (MHz)
     - Q, model
     - Q, transistors
     - fo error (%)
   * - vdd = 3.0
     - 8.335
     - 8.362
     - 0.690
     - 0.702
     - 0.32
   * - vdd = 3.15
     - 9.078
     - 9.102
     - 0.691
     - 0.702
     - 0.27
   * - vdd = 3.3
     - 9.823
     - 9.845
     - 0.691
     - 0.703
     - 0.23
   * - vdd = 3.45
     - 10.567
     - 10.593
     - 0.692
     - 0.703
     - 0.25
   * - vdd = 3.6
     - 11.312
     - 11.329
     - 0.693
     - 0.703
     - 0.15

fo's coefficient at code 17, tt, 27 C, R and C typical: +50.512 %/V (model).

.. image:: drift_records.png

Trim over 100 mismatch seeds
----------------------------

The trim bench at tt with 100 fixed seeds (make mismatch100, extracted core): for each seed, fo at its best code and the lowest and highest Q over all 32 codes. Every seed is listed, misses too.

100 of 100 seeds ran; no run failed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Lowest
     - Highest
     - Outside the limits
   * - fo at the best code (MHz)
     - 9.9945
     - 0.1469
     - 9.7589
     - 10.2369
     - 0 of 100
   * - lowest Q over codes
     - 0.6930
     - 0.0170
     - 0.6300
     - 0.7169
     - 1 of 100
   * - highest Q over codes
     - 0.7114
     - 0.0184
     - 0.6905
     - 0.7859
     - 1 of 100

.. list-table::
   :header-rows: 1

   * - Seed
     - Best code
     - fo (MHz)
     - Lowest Q
     - Highest Q
     - Limits
   * - tt_sample_1
     - 18
     - 10.094
     - 0.7008 (code 0)
     - 0.7068 (code 27)
     - met
   * - tt_sample_2
     - 17
     - 10.027
     - 0.7080 (code 31)
     - 0.7402 (code 0)
     - met
   * - tt_sample_3
     - 17
     - 9.786
     - 0.6978 (code 5)
     - 0.7053 (code 27)
     - met
   * - tt_sample_4
     - 17
     - 9.933
     - 0.6884 (code 0)
     - 0.7025 (code 28)
     - met
   * - tt_sample_5
     - 17
     - 9.905
     - 0.6759 (code 0)
     - 0.6992 (code 28)
     - met
   * - tt_sample_6
     - 18
     - 10.234
     - 0.7169 (code 31)
     - 0.7757 (code 0)
     - met
   * - tt_sample_7
     - 17
     - 10.024
     - 0.7074 (code 31)
     - 0.7356 (code 0)
     - met
   * - tt_sample_8
     - 18
     - 9.999
     - 0.6614 (code 0)
     - 0.6938 (code 28)
     - met
   * - tt_sample_9
     - 17
     - 10.189
     - 0.6943 (code 31)
     - 0.7003 (code 27)
     - met
   * - tt_sample_10
     - 17
     - 10.221
     - 0.6915 (code 0)
     - 0.7025 (code 27)
     - met
   * - tt_sample_11
     - 17
     - 9.934
     - 0.7035 (code 31)
     - 0.7083 (code 0)
     - met
   * - tt_sample_12
     - 18
     - 9.895
     - 0.6903 (code 4)
     - 0.7025 (code 28)
     - met
   * - tt_sample_13
     - 17
     - 9.967
     - 0.6995 (code 8)
     - 0.7056 (code 28)
     - met
   * - tt_sample_14
     - 19
     - 10.113
     - 0.6300 (code 0)
     - 0.6905 (code 29)
     - lowest Q
   * - tt_sample_15
     - 18
     - 10.211
     - 0.7039 (code 12)
     - 0.7082 (code 27)
     - met
   * - tt_sample_16
     - 17
     - 9.915
     - 0.6907 (code 0)
     - 0.7032 (code 28)
     - met
   * - tt_sample_17
     - 18
     - 9.777
     - 0.6385 (code 0)
     - 0.6930 (code 30)
     - met
   * - tt_sample_18
     - 18
     - 9.896
     - 0.6929 (code 8)
     - 0.7012 (code 28)
     - met
   * - tt_sample_19
     - 16
     - 9.865
     - 0.7041 (code 31)
     - 0.7147 (code 0)
     - met
   * - tt_sample_20
     - 17
     - 9.797
     - 0.6779 (code 0)
     - 0.6977 (code 28)
     - met
   * - tt_sample_21
     - 17
     - 9.874
     - 0.6955 (code 0)
     - 0.7025 (code 28)
     - met
   * - tt_sample_22
     - 18
     - 10.230
     - 0.6935 (code 0)
     - 0.7033 (code 28)
     - met
   * - tt_sample_23
     - 18
     - 10.030
     - 0.6785 (code 0)
     - 0.7023 (code 28)
     - met
   * - tt_sample_24
     - 16
     - 10.019
     - 0.7108 (code 31)
     - 0.7542 (code 0)
     - met
   * - tt_sample_25
     - 17
     - 9.783
     - 0.7081 (code 31)
     - 0.7249 (code 0)
     - met
   * - tt_sample_26
     - 18
     - 10.199
     - 0.6841 (code 0)
     - 0.7002 (code 28)
     - met
   * - tt_sample_27
     - 18
     - 10.115
     - 0.7055 (code 31)
     - 0.7202 (code 0)
     - met
   * - tt_sample_28
     - 17
     - 9.923
     - 0.7024 (code 31)
     - 0.7073 (code 0)
     - met
   * - tt_sample_29
     - 17
     - 10.009
     - 0.6881 (code 0)
     - 0.7025 (code 28)
     - met
   * - tt_sample_30
     - 17
     - 9.852
     - 0.6538 (code 0)
     - 0.6938 (code 28)
     - met
   * - tt_sample_31
     - 17
     - 9.869
     - 0.7021 (code 3)
     - 0.7085 (code 28)
     - met
   * - tt_sample_32
     - 17
     - 10.181
     - 0.7155 (code 31)
     - 0.7859 (code 0)
     - highest Q
   * - tt_sample_33
     - 18
     - 10.058
     - 0.7075 (code 31)
     - 0.7310 (code 0)
     - met
   * - tt_sample_34
     - 17
     - 10.098
     - 0.7089 (code 31)
     - 0.7235 (code 0)
     - met
   * - tt_sample_35
     - 17
     - 9.814
     - 0.7038 (code 31)
     - 0.7080 (code 27)
     - met
   * - tt_sample_36
     - 17
     - 9.882
     - 0.6782 (code 0)
     - 0.6998 (code 28)
     - met
   * - tt_sample_37
     - 18
     - 10.174
     - 0.6471 (code 0)
     - 0.6922 (code 29)
     - met
   * - tt_sample_38
     - 17
     - 9.958
     - 0.7016 (code 31)
     - 0.7083 (code 0)
     - met
   * - tt_sample_39
     - 17
     - 10.100
     - 0.7020 (code 0)
     - 0.7071 (code 26)
     - met
   * - tt_sample_40
     - 17
     - 9.840
     - 0.6923 (code 0)
     - 0.7032 (code 28)
     - met
   * - tt_sample_41
     - 17
     - 10.110
     - 0.6890 (code 0)
     - 0.7006 (code 28)
     - met
   * - tt_sample_42
     - 18
     - 10.231
     - 0.6981 (code 0)
     - 0.7058 (code 27)
     - met
   * - tt_sample_43
     - 15
     - 10.113
     - 0.7144 (code 31)
     - 0.7768 (code 0)
     - met
   * - tt_sample_44
     - 16
     - 9.943
     - 0.7013 (code 31)
     - 0.7140 (code 0)
     - met
   * - tt_sample_45
     - 18
     - 10.105
     - 0.7026 (code 0)
     - 0.7075 (code 27)
     - met
   * - tt_sample_46
     - 18
     - 10.231
     - 0.6888 (code 0)
     - 0.7015 (code 27)
     - met
   * - tt_sample_47
     - 18
     - 10.237
     - 0.6843 (code 0)
     - 0.7009 (code 28)
     - met
   * - tt_sample_48
     - 17
     - 9.815
     - 0.7034 (code 31)
     - 0.7077 (code 27)
     - met
   * - tt_sample_49
     - 18
     - 10.170
     - 0.7065 (code 12)
     - 0.7123 (code 0)
     - met
   * - tt_sample_50
     - 17
     - 10.111
     - 0.7084 (code 31)
     - 0.7375 (code 0)
     - met
   * - tt_sample_51
     - 18
     - 10.225
     - 0.6735 (code 0)
     - 0.6980 (code 28)
     - met
   * - tt_sample_52
     - 17
     - 9.938
     - 0.6990 (code 31)
     - 0.7055 (code 0)
     - met
   * - tt_sample_53
     - 18
     - 9.796
     - 0.6841 (code 0)
     - 0.7019 (code 28)
     - met
   * - tt_sample_54
     - 17
     - 10.047
     - 0.7087 (code 31)
     - 0.7376 (code 0)
     - met
   * - tt_sample_55
     - 17
     - 9.839
     - 0.6981 (code 7)
     - 0.7054 (code 28)
     - met
   * - tt_sample_56
     - 18
     - 10.040
     - 0.7021 (code 10)
     - 0.7079 (code 27)
     - met
   * - tt_sample_57
     - 17
     - 9.856
     - 0.7019 (code 9)
     - 0.7062 (code 28)
     - met
   * - tt_sample_58
     - 19
     - 10.138
     - 0.6791 (code 0)
     - 0.7011 (code 29)
     - met
   * - tt_sample_59
     - 18
     - 9.986
     - 0.7013 (code 10)
     - 0.7070 (code 0)
     - met
   * - tt_sample_60
     - 17
     - 9.826
     - 0.7036 (code 31)
     - 0.7089 (code 0)
     - met
   * - tt_sample_61
     - 17
     - 9.911
     - 0.7058 (code 31)
     - 0.7145 (code 0)
     - met
   * - tt_sample_62
     - 16
     - 9.933
     - 0.7061 (code 31)
     - 0.7295 (code 0)
     - met
   * - tt_sample_63
     - 16
     - 9.778
     - 0.6949 (code 4)
     - 0.7029 (code 27)
     - met
   * - tt_sample_64
     - 16
     - 9.872
     - 0.7060 (code 31)
     - 0.7239 (code 0)
     - met
   * - tt_sample_65
     - 18
     - 9.876
     - 0.6904 (code 0)
     - 0.7027 (code 28)
     - met
   * - tt_sample_66
     - 17
     - 9.946
     - 0.7041 (code 31)
     - 0.7093 (code 0)
     - met
   * - tt_sample_67
     - 18
     - 10.234
     - 0.7028 (code 31)
     - 0.7064 (code 27)
     - met
   * - tt_sample_68
     - 17
     - 9.763
     - 0.6669 (code 0)
     - 0.6944 (code 28)
     - met
   * - tt_sample_69
     - 19
     - 10.091
     - 0.6672 (code 0)
     - 0.6983 (code 29)
     - met
   * - tt_sample_70
     - 17
     - 10.159
     - 0.6832 (code 0)
     - 0.7019 (code 29)
     - met
   * - tt_sample_71
     - 18
     - 9.915
     - 0.6590 (code 0)
     - 0.6986 (code 29)
     - met
   * - tt_sample_72
     - 17
     - 10.227
     - 0.7097 (code 31)
     - 0.7598 (code 0)
     - met
   * - tt_sample_73
     - 17
     - 9.891
     - 0.7044 (code 31)
     - 0.7171 (code 0)
     - met
   * - tt_sample_74
     - 18
     - 9.968
     - 0.6992 (code 8)
     - 0.7048 (code 27)
     - met
   * - tt_sample_75
     - 18
     - 9.943
     - 0.6754 (code 0)
     - 0.6999 (code 28)
     - met
   * - tt_sample_76
     - 18
     - 10.219
     - 0.7007 (code 7)
     - 0.7049 (code 27)
     - met
   * - tt_sample_77
     - 19
     - 10.011
     - 0.6629 (code 0)
     - 0.6994 (code 29)
     - met
   * - tt_sample_78
     - 17
     - 9.926
     - 0.7029 (code 31)
     - 0.7141 (code 0)
     - met
   * - tt_sample_79
     - 17
     - 9.939
     - 0.6996 (code 9)
     - 0.7065 (code 28)
     - met
   * - tt_sample_80
     - 18
     - 10.106
     - 0.6769 (code 0)
     - 0.6975 (code 28)
     - met
   * - tt_sample_81
     - 16
     - 9.795
     - 0.7155 (code 31)
     - 0.7706 (code 0)
     - met
   * - tt_sample_82
     - 17
     - 10.169
     - 0.6879 (code 0)
     - 0.7027 (code 27)
     - met
   * - tt_sample_83
     - 18
     - 10.143
     - 0.6749 (code 0)
     - 0.6993 (code 28)
     - met
   * - tt_sample_84
     - 18
     - 9.995
     - 0.7028 (code 14)
     - 0.7094 (code 0)
     - met
   * - tt_sample_85
     - 18
     - 10.235
     - 0.6968 (code 7)
     - 0.7053 (code 28)
     - met
   * - tt_sample_86
     - 18
     - 10.100
     - 0.6943 (code 4)
     - 0.7057 (code 27)
     - met
   * - tt_sample_87
     - 17
     - 9.759
     - 0.6861 (code 0)
     - 0.7039 (code 28)
     - met
   * - tt_sample_88
     - 17
     - 9.833
     - 0.7014 (code 31)
     - 0.7114 (code 0)
     - met
   * - tt_sample_89
     - 17
     - 9.909
     - 0.7049 (code 31)
     - 0.7206 (code 0)
     - met
   * - tt_sample_90
     - 18
     - 10.072
     - 0.6927 (code 0)
     - 0.6984 (code 28)
     - met
   * - tt_sample_91
     - 18
     - 10.017
     - 0.6621 (code 0)
     - 0.6977 (code 29)
     - met
   * - tt_sample_92
     - 17
     - 9.824
     - 0.7018 (code 12)
     - 0.7061 (code 27)
     - met
   * - tt_sample_93
     - 18
     - 9.860
     - 0.6683 (code 0)
     - 0.6979 (code 30)
     - met
   * - tt_sample_94
     - 17
     - 9.962
     - 0.7108 (code 31)
     - 0.7327 (code 0)
     - met
   * - tt_sample_95
     - 18
     - 9.801
     - 0.6866 (code 0)
     - 0.6996 (code 30)
     - met
   * - tt_sample_96
     - 18
     - 10.211
     - 0.7096 (code 31)
     - 0.7238 (code 0)
     - met
   * - tt_sample_97
     - 17
     - 10.051
     - 0.7027 (code 31)
     - 0.7171 (code 0)
     - met
   * - tt_sample_98
     - 18
     - 9.793
     - 0.6750 (code 0)
     - 0.7011 (code 28)
     - met
   * - tt_sample_99
     - 17
     - 9.811
     - 0.7074 (code 31)
     - 0.7250 (code 0)
     - met
   * - tt_sample_100
     - 17
     - 9.855
     - 0.7038 (code 31)
     - 0.7163 (code 0)
     - met
