/* Test case: lib/hd/tt_025C_1v80/mux2i_1.noise.lib as `fogline lib --library hd --corner tt_025C_1v80 --cell mux2i_1` wrote it at 9d7e05e, cut down to the timing groups of A0; its A0 rise table was left out of lib/ later, when tables were judged at cell centres and between rows; not for STA tools */
library ("fogline_hd__tt_025C_1v80_noise") {
  technology (cmos);
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  default_cell_leakage_power : 0.0000000000 ;
  default_fanout_load : 1.0000000000 ;
  default_inout_pin_cap : 0.0000000000 ;
  default_input_pin_cap : 0.0000000000 ;
  default_output_pin_cap : 0.0000000000 ;
  default_max_transition : 1.5000000000 ;
  default_leakage_power_density : 0.0000000000 ;
  default_operating_conditions : "tt_025C_1v80" ;
  input_threshold_pct_fall : 50.000000000 ;
  input_threshold_pct_rise : 50.000000000 ;
  output_threshold_pct_fall : 50.000000000 ;
  output_threshold_pct_rise : 50.000000000 ;
  slew_derate_from_library : 1.0000000000 ;
  slew_lower_threshold_pct_fall : 20.000000000 ;
  slew_lower_threshold_pct_rise : 20.000000000 ;
  slew_upper_threshold_pct_fall : 80.00000000 ;
  slew_upper_threshold_pct_rise : 80.00000000 ;
  nom_process : 1.0000000000 ;
  nom_temperature : 25.000000000 ;
  nom_voltage : 1.8000000000 ;
  revision : 1.0000000000 ;
  capacitive_load_unit (1.0000000000, "pf");
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8000000000 ;
    process : 1.0000000000 ;
    temperature : 25.000000000 ;
    tree_type : "balanced_tree" ;
  }
  voltage_map ("VSS", 0.0000000000);
  voltage_map ("KAPWR", 1.8000000000);
  voltage_map ("LOWLVPWR", 1.8000000000);
  voltage_map ("VGND", 0.0000000000);
  voltage_map ("VNB", 0.0000000000);
  voltage_map ("VPB", 1.8000000000);
  voltage_map ("VPWR", 1.8000000000);
  voltage_map ("VPWRIN", 1.8000000000);
  define (fogline_low_height_coefficient, timing, float);
  define (fogline_low_area_coefficient, timing, float);
  define (fogline_low_width_coefficient, timing, float);
  define (fogline_low_dc_height, timing, float);
  define (fogline_low_narrowest_width, timing, float);
  define (fogline_low_residual, timing, float);
  define (fogline_low_immune_to_width, timing, float);
  define (fogline_high_height_coefficient, timing, float);
  define (fogline_high_area_coefficient, timing, float);
  define (fogline_high_width_coefficient, timing, float);
  define (fogline_high_dc_height, timing, float);
  define (fogline_high_narrowest_width, timing, float);
  define (fogline_high_residual, timing, float);
  define (fogline_high_immune_to_width, timing, float);
  lu_table_template ("sky130_fd_sc_hd__mux2i_1_noise") {
    variable_1 : input_noise_width ;
    variable_2 : total_output_net_capacitance ;
  }
  lu_table_template ("sky130_fd_sc_hd__mux2i_1_propagation") {
    variable_1 : input_noise_height ;
    variable_2 : input_noise_width ;
    variable_3 : total_output_net_capacitance ;
  }
  cell ("sky130_fd_sc_hd__mux2i_1") {
    pin ("Y") {
      direction : output ;
      timing () {
        related_pin : "A0" ;
        when : "!A1&!S" ;
        noise_immunity_low ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.02908,0.04738,0.07719,0.1258,0.2049,0.3338,0.5439,0.8862");
          index_2 ("0.0005");
          values ("1.748", \
  "1.344", \
  "1.117", \
  "0.9822", \
  "0.8984", \
  "0.8473", \
  "0.816", \
  "0.7981");
        }
        fogline_low_height_coefficient : 0.7699 ;
        fogline_low_area_coefficient : 0.02574 ;
        fogline_low_width_coefficient : 0.002738 ;
        fogline_low_dc_height : 0.7866 ;
        fogline_low_narrowest_width : 0.02769 ;
        fogline_low_residual : 0.003 ;
        noise_immunity_high ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.03396,0.05011,0.07395,0.1091,0.161,0.2376,0.3507,0.5175");
          index_2 ("0.0005");
          values ("1.75", \
  "1.466", \
  "1.266", \
  "1.141", \
  "1.073", \
  "1.036", \
  "1.018", \
  "1.008");
        }
        fogline_high_height_coefficient : 0.9508 ;
        fogline_high_area_coefficient : 0.02083 ;
        fogline_high_width_coefficient : 0.008064 ;
        fogline_high_dc_height : 1.003 ;
        fogline_high_narrowest_width : 0.03234 ;
        fogline_high_residual : 0.01941 ;
      }
      timing () {
        related_pin : "A0" ;
        when : "!A1&!S" ;
        noise_immunity_low ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.06159,0.1108,0.1993,0.3585,0.6449,1.16,2.087,3.754");
          index_2 ("0.005902");
          values ("1.749", \
  "1.313", \
  "1.081", \
  "0.9489", \
  "0.8716", \
  "0.8269", \
  "0.8022", \
  "0.7907");
        }
        fogline_low_height_coefficient : 0.7761 ;
        fogline_low_area_coefficient : 0.06039 ;
        fogline_low_width_coefficient : -0.0005787 ;
        fogline_low_dc_height : 0.7866 ;
        fogline_low_narrowest_width : 0.05866 ;
        fogline_low_residual : 0.004973 ;
        noise_immunity_high ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.1048,0.1546,0.2281,0.3367,0.4968,0.7331,1.082,1.596");
          index_2 ("0.005902");
          values ("1.755", \
  "1.491", \
  "1.313", \
  "1.19", \
  "1.109", \
  "1.061", \
  "1.034", \
  "1.018");
        }
        fogline_high_height_coefficient : 0.9605 ;
        fogline_high_area_coefficient : 0.07656 ;
        fogline_high_width_coefficient : 0.008722 ;
        fogline_high_dc_height : 1.003 ;
        fogline_high_narrowest_width : 0.09978 ;
        fogline_high_residual : 0.008939 ;
      }
      timing () {
        related_pin : "A0" ;
        when : "!A1&!S" ;
        noise_immunity_low ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.4312,0.7757,1.395,2.51,4.516,8.123,14.61,26.29");
          index_2 ("0.06967");
          values ("1.75", \
  "1.33", \
  "1.099", \
  "0.9642", \
  "0.8831", \
  "0.8351", \
  "0.8073", \
  "0.7932");
        }
        fogline_low_height_coefficient : 0.78 ;
        fogline_low_area_coefficient : 0.4521 ;
        fogline_low_width_coefficient : -0.03589 ;
        fogline_low_dc_height : 0.7866 ;
        fogline_low_narrowest_width : 0.4107 ;
        fogline_low_residual : 0.007237 ;
        noise_immunity_high ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.8786,1.432,2.332,3.8,6.191,10.09,16.43,26.78");
          index_2 ("0.06967");
          values ("1.758", \
  "1.451", \
  "1.261", \
  "1.14", \
  "1.072", \
  "1.035", \
  "1.017", \
  "1.008");
        }
        fogline_high_height_coefficient : 0.9743 ;
        fogline_high_area_coefficient : 0.6474 ;
        fogline_high_width_coefficient : 0.05445 ;
        fogline_high_dc_height : 1.003 ;
        fogline_high_narrowest_width : 0.8368 ;
        fogline_high_residual : 0.009287 ;
      }
      timing () {
        related_pin : "A0" ;
        when : "!A1&!S" ;
        noise_immunity_high ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.0402,0.05932,0.08753,0.1292,0.1906,0.2813,0.4151,0.6125");
          index_2 ("0.0009268");
          values ("1.751", \
  "1.471", \
  "1.276", \
  "1.152", \
  "1.08", \
  "1.041", \
  "1.021", \
  "1.01");
        }
        fogline_high_height_coefficient : 0.9523 ;
        fogline_high_area_coefficient : 0.02567 ;
        fogline_high_width_coefficient : 0.008262 ;
        fogline_high_dc_height : 1.003 ;
        fogline_high_narrowest_width : 0.03828 ;
        fogline_high_residual : 0.01621 ;
      }
      timing () {
        related_pin : "A0" ;
        when : "!A1&!S" ;
        noise_immunity_high ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.05125,0.07562,0.1116,0.1647,0.243,0.3586,0.5292,0.7809");
          index_2 ("0.001718");
          values ("1.752", \
  "1.477", \
  "1.29", \
  "1.165", \
  "1.089", \
  "1.047", \
  "1.024", \
  "1.013");
        }
        fogline_high_height_coefficient : 0.9547 ;
        fogline_high_area_coefficient : 0.03432 ;
        fogline_high_width_coefficient : 0.00842 ;
        fogline_high_dc_height : 1.003 ;
        fogline_high_narrowest_width : 0.04881 ;
        fogline_high_residual : 0.01336 ;
      }
      timing () {
        related_pin : "A0" ;
        when : "!A1&!S" ;
        noise_immunity_high ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.0706,0.1042,0.1537,0.2269,0.3348,0.4941,0.7291,1.076");
          index_2 ("0.003184");
          values ("1.754", \
  "1.484", \
  "1.302", \
  "1.179", \
  "1.099", \
  "1.054", \
  "1.029", \
  "1.015");
        }
        fogline_high_height_coefficient : 0.9574 ;
        fogline_high_area_coefficient : 0.04964 ;
        fogline_high_width_coefficient : 0.008505 ;
        fogline_high_dc_height : 1.003 ;
        fogline_high_narrowest_width : 0.06724 ;
        fogline_high_residual : 0.011 ;
      }
      timing () {
        related_pin : "A0" ;
        when : "!A1&!S" ;
        noise_immunity_high ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.1666,0.2714,0.4422,0.7205,1.174,1.913,3.116,5.077");
          index_2 ("0.01094");
          values ("1.757", \
  "1.445", \
  "1.253", \
  "1.132", \
  "1.066", \
  "1.031", \
  "1.014", \
  "1.007");
        }
        fogline_high_height_coefficient : 0.9722 ;
        fogline_high_area_coefficient : 0.119 ;
        fogline_high_width_coefficient : 0.01541 ;
        fogline_high_dc_height : 1.003 ;
        fogline_high_narrowest_width : 0.1587 ;
        fogline_high_residual : 0.01097 ;
      }
      timing () {
        related_pin : "A0" ;
        when : "!A1&!S" ;
        noise_immunity_high ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.28,0.4563,0.7434,1.211,1.973,3.215,5.238,8.535");
          index_2 ("0.02028");
          values ("1.758", \
  "1.448", \
  "1.257", \
  "1.136", \
  "1.068", \
  "1.034", \
  "1.016", \
  "1.008");
        }
        fogline_high_height_coefficient : 0.9738 ;
        fogline_high_area_coefficient : 0.203 ;
        fogline_high_width_coefficient : 0.02189 ;
        fogline_high_dc_height : 1.003 ;
        fogline_high_narrowest_width : 0.2667 ;
        fogline_high_residual : 0.01039 ;
      }
      timing () {
        related_pin : "A0" ;
        when : "A1&!S" ;
        noise_immunity_low ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.021,0.03421,0.05575,0.09082,0.148,0.2411,0.3928,0.64");
          index_2 ("0.0005");
          values ("1.739", \
  "1.31", \
  "1.077", \
  "0.9472", \
  "0.8738", \
  "0.8327", \
  "0.8109", \
  "0.7984");
        }
        fogline_low_height_coefficient : 0.7677 ;
        fogline_low_area_coefficient : 0.01584 ;
        fogline_low_width_coefficient : 0.004709 ;
        fogline_low_dc_height : 0.7866 ;
        fogline_low_narrowest_width : 0.02 ;
        fogline_low_residual : 0.005747 ;
        noise_immunity_high ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.05186,0.07652,0.1129,0.1666,0.2459,0.3629,0.5355,0.7902");
          index_2 ("0.0005");
          values ("1.755", \
  "1.478", \
  "1.291", \
  "1.168", \
  "1.09", \
  "1.047", \
  "1.025", \
  "1.013");
        }
        fogline_high_height_coefficient : 0.955 ;
        fogline_high_area_coefficient : 0.03489 ;
        fogline_high_width_coefficient : 0.008431 ;
        fogline_high_dc_height : 1.003 ;
        fogline_high_narrowest_width : 0.04939 ;
        fogline_high_residual : 0.01299 ;
      }
      timing () {
        related_pin : "A0" ;
        when : "A1&!S" ;
        noise_immunity_low ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.05345,0.09616,0.173,0.3112,0.5597,1.007,1.811,3.258");
          index_2 ("0.005902");
          values ("1.746", \
  "1.308", \
  "1.076", \
  "0.9453", \
  "0.8709", \
  "0.8275", \
  "0.8034", \
  "0.7911");
        }
        fogline_low_height_coefficient : 0.7774 ;
        fogline_low_area_coefficient : 0.05103 ;
        fogline_low_width_coefficient : 0.0007201 ;
        fogline_low_dc_height : 0.7866 ;
        fogline_low_narrowest_width : 0.05091 ;
        fogline_low_residual : 0.004166 ;
        noise_immunity_high ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.1207,0.1781,0.2629,0.3879,0.5724,0.8447,1.246,1.839");
          index_2 ("0.005902");
          values ("1.755", \
  "1.492", \
  "1.315", \
  "1.193", \
  "1.112", \
  "1.063", \
  "1.034", \
  "1.019");
        }
        fogline_high_height_coefficient : 0.9613 ;
        fogline_high_area_coefficient : 0.08902 ;
        fogline_high_width_coefficient : 0.008893 ;
        fogline_high_dc_height : 1.003 ;
        fogline_high_narrowest_width : 0.115 ;
        fogline_high_residual : 0.008774 ;
      }
      timing () {
        related_pin : "A0" ;
        when : "A1&!S" ;
        noise_immunity_low ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.4233,0.7615,1.37,2.464,4.433,7.974,14.34,25.8");
          index_2 ("0.06967");
          values ("1.749", \
  "1.329", \
  "1.099", \
  "0.9645", \
  "0.8832", \
  "0.8352", \
  "0.8074", \
  "0.7933");
        }
        fogline_low_height_coefficient : 0.7801 ;
        fogline_low_area_coefficient : 0.444 ;
        fogline_low_width_coefficient : -0.03575 ;
        fogline_low_dc_height : 0.7866 ;
        fogline_low_narrowest_width : 0.4032 ;
        fogline_low_residual : 0.007524 ;
        noise_immunity_high ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.8936,1.456,2.372,3.865,6.297,10.26,16.71,27.23");
          index_2 ("0.06967");
          values ("1.759", \
  "1.451", \
  "1.261", \
  "1.14", \
  "1.072", \
  "1.035", \
  "1.017", \
  "1.008");
        }
        fogline_high_height_coefficient : 0.9743 ;
        fogline_high_area_coefficient : 0.6591 ;
        fogline_high_width_coefficient : 0.05536 ;
        fogline_high_dc_height : 1.003 ;
        fogline_high_narrowest_width : 0.851 ;
        fogline_high_residual : 0.009296 ;
      }
      timing () {
        related_pin : "A0" ;
        when : "A1&!S" ;
        noise_immunity_high ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.05767,0.0851,0.1256,0.1853,0.2735,0.4035,0.5955,0.8788");
          index_2 ("0.0009268");
          values ("1.759", \
  "1.481", \
  "1.295", \
  "1.172", \
  "1.094", \
  "1.05", \
  "1.026", \
  "1.014");
        }
        fogline_high_height_coefficient : 0.9563 ;
        fogline_high_area_coefficient : 0.03925 ;
        fogline_high_width_coefficient : 0.008952 ;
        fogline_high_dc_height : 1.003 ;
        fogline_high_narrowest_width : 0.05492 ;
        fogline_high_residual : 0.01214 ;
      }
      timing () {
        related_pin : "A0" ;
        when : "A1&!S" ;
        noise_immunity_high ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.06803,0.1004,0.1481,0.2186,0.3226,0.4761,0.7025,1.037");
          index_2 ("0.001718");
          values ("1.755", \
  "1.485", \
  "1.302", \
  "1.178", \
  "1.099", \
  "1.053", \
  "1.028", \
  "1.015");
        }
        fogline_high_height_coefficient : 0.9568 ;
        fogline_high_area_coefficient : 0.04789 ;
        fogline_high_width_coefficient : 0.008241 ;
        fogline_high_dc_height : 1.003 ;
        fogline_high_narrowest_width : 0.06479 ;
        fogline_high_residual : 0.01162 ;
      }
      timing () {
        related_pin : "A0" ;
        when : "A1&!S" ;
        noise_immunity_high ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.08688,0.1282,0.1892,0.2792,0.412,0.608,0.8971,1.324");
          index_2 ("0.003184");
          values ("1.755", \
  "1.488", \
  "1.308", \
  "1.185", \
  "1.105", \
  "1.057", \
  "1.031", \
  "1.016");
        }
        fogline_high_height_coefficient : 0.9588 ;
        fogline_high_area_coefficient : 0.06257 ;
        fogline_high_width_coefficient : 0.008514 ;
        fogline_high_dc_height : 1.003 ;
        fogline_high_narrowest_width : 0.08274 ;
        fogline_high_residual : 0.009955 ;
      }
      timing () {
        related_pin : "A0" ;
        when : "A1&!S" ;
        noise_immunity_high ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.1825,0.2973,0.4844,0.7892,1.286,2.095,3.413,5.561");
          index_2 ("0.01094");
          values ("1.756", \
  "1.446", \
  "1.253", \
  "1.132", \
  "1.066", \
  "1.032", \
  "1.015", \
  "1.007");
        }
        fogline_high_height_coefficient : 0.9724 ;
        fogline_high_area_coefficient : 0.1306 ;
        fogline_high_width_coefficient : 0.01635 ;
        fogline_high_dc_height : 1.003 ;
        fogline_high_narrowest_width : 0.1738 ;
        fogline_high_residual : 0.01091 ;
      }
      timing () {
        related_pin : "A0" ;
        when : "A1&!S" ;
        noise_immunity_high ("sky130_fd_sc_hd__mux2i_1_noise") {
          index_1 ("0.2961,0.4824,0.7859,1.28,2.086,3.399,5.538,9.023");
          index_2 ("0.02028");
          values ("1.757", \
  "1.448", \
  "1.257", \
  "1.137", \
  "1.069", \
  "1.033", \
  "1.016", \
  "1.008");
        }
        fogline_high_height_coefficient : 0.9738 ;
        fogline_high_area_coefficient : 0.2146 ;
        fogline_high_width_coefficient : 0.0229 ;
        fogline_high_dc_height : 1.003 ;
        fogline_high_narrowest_width : 0.282 ;
        fogline_high_residual : 0.01046 ;
      }
      timing () {
        related_pin : "A0" ;
        propagated_noise_height_low ("sky130_fd_sc_hd__mux2i_1_propagation") {
          index_1 ("0.1573,0.3933,0.5899,0.7079,0.7473,1.8");
          index_2 ("0.021,0.03421,0.05575,0.09082,0.148,0.2411,0.3928,0.64,1.036,1.439,2");
          index_3 ("0.0005,0.001718,0.003184,0.005902,0.01094,0.02028,0.03759,0.06967");
          values ("0.0255,0.01526,0.009203,0.004695,0.002034,0.000784,0.000278,0.000094", \
  "0.03302,0.02113,0.01347,0.007004,0.003128,0.001209,0.000428,0.000142", \
  "0.03864,0.02681,0.01817,0.01006,0.004651,0.00184,0.000657,0.000219", \
  "0.04125,0.03074,0.02229,0.01342,0.006578,0.002735,0.001003,0.000339", \
  "0.04181,0.03232,0.02476,0.01628,0.008754,0.003921,0.001502,0.000521", \
  "0.04185,0.03261,0.02557,0.01787,0.01061,0.005231,0.002158,0.000783", \
  "0.04185,0.03263,0.02568,0.01835,0.01167,0.006388,0.002918,0.001138", \
  "0.04184,0.03262,0.02566,0.0184,0.012,0.007101,0.003637,0.00156", \
  "0.0419,0.03264,0.02568,0.01838,0.01205,0.007332,0.004102,0.001973", \
  "0.04192,0.03263,0.02567,0.01835,0.01204,0.007348,0.004254,0.002193", \
  "0.0418,0.03256,0.02564,0.0183,0.01199,0.007388,0.004295,0.002349", \
  "0.06306,0.03701,0.02214,0.01127,0.004928,0.001954,0.000735,0.000273", \
  "0.08198,0.05117,0.03203,0.01639,0.007326,0.002883,0.001063,0.000381", \
  "0.09698,0.0654,0.04335,0.02351,0.01074,0.004251,0.001551,0.000544", \
  "0.1047,0.07614,0.05399,0.03153,0.01517,0.006216,0.002292,0.000798", \
  "0.1067,0.08118,0.0611,0.03906,0.02034,0.008917,0.00339,0.001188", \
  "0.1069,0.08234,0.06393,0.04388,0.02526,0.01208,0.004876,0.001761", \
  "0.1069,0.08243,0.06444,0.04568,0.02849,0.01511,0.006675,0.002556", \
  "0.1069,0.0824,0.0644,0.04592,0.02971,0.01723,0.008537,0.003549", \
  "0.107,0.08244,0.06446,0.04588,0.02999,0.01813,0.009897,0.004603", \
  "0.1071,0.0824,0.06438,0.04581,0.02997,0.01825,0.01043,0.005212", \
  "0.1068,0.08226,0.06435,0.0457,0.02986,0.01836,0.01064,0.005696", \
  "0.09324,0.05364,0.03187,0.01627,0.007245,0.003002,0.001219,0.000503", \
  "0.1217,0.07397,0.04548,0.02325,0.01048,0.004328,0.001736,0.000707", \
  "0.146,0.09533,0.06177,0.03296,0.01513,0.006223,0.002467,0.000991", \
  "0.1606,0.1133,0.07841,0.04462,0.02139,0.00901,0.003592,0.001438", \
  "0.1658,0.1239,0.09139,0.05688,0.02908,0.01298,0.005299,0.002131", \
  "0.167,0.1276,0.09824,0.06634,0.03746,0.018,0.007705,0.003175", \
  "0.1671,0.1284,0.1005,0.07122,0.04412,0.02341,0.01082,0.004685", \
  "0.1671,0.1284,0.1007,0.0727,0.04777,0.02803,0.01442,0.006697", \
  "0.1672,0.1284,0.1008,0.07277,0.04895,0.03071,0.0176,0.009021", \
  "0.1673,0.1283,0.1007,0.07265,0.049,0.03147,0.01918,0.01062", \
  "0.1669,0.1282,0.1006,0.07248,0.04883,0.03184,0.02005,0.01201", \
  "0.1121,0.06413,0.03828,0.0199,0.009223,0.004089,0.001822,0.000832", \
  "0.15,0.09117,0.05687,0.03014,0.01474,0.006841,0.003199,0.001547", \
  "0.1849,0.121,0.07986,0.04476,0.02261,0.01083,0.005247,0.002604", \
  "0.2114,0.1495,0.1054,0.06352,0.03364,0.01699,0.008455,0.004283", \
  "0.2292,0.173,0.1297,0.08497,0.04872,0.02589,0.01335,0.006945", \
  "0.2374,0.1886,0.1499,0.1064,0.0666,0.03786,0.02066,0.01103", \
  "0.2394,0.1954,0.1621,0.1238,0.08528,0.05299,0.03073,0.01716", \
  "0.2396,0.1968,0.1665,0.1338,0.1006,0.06915,0.04361,0.02581", \
  "0.2398,0.197,0.1673,0.1373,0.1096,0.08291,0.05775,0.03694", \
  "0.2399,0.1968,0.1671,0.1376,0.1121,0.08956,0.06693,0.04567", \
  "0.2391,0.1965,0.167,0.1376,0.113,0.09346,0.07454,0.05459", \
  "0.1193,0.06845,0.04112,0.02168,0.0103,0.004743,0.002198,0.001047", \
  "0.1626,0.09971,0.06319,0.03443,0.01763,0.008622,0.004264,0.002165", \
  "0.2046,0.1352,0.09097,0.0528,0.02808,0.01438,0.007406,0.003856", \
  "0.2424,0.1722,0.1232,0.07723,0.04333,0.02333,0.01233,0.006564", \
  "0.2751,0.209,0.1588,0.1069,0.06444,0.03638,0.02002,0.01085", \
  "0.2999,0.2415,0.1941,0.1406,0.09177,0.05503,0.03148,0.01753", \
  "0.3166,0.2674,0.2255,0.1747,0.1232,0.07951,0.0479,0.02765", \
  "0.3258,0.2861,0.2508,0.2058,0.156,0.1088,0.07001,0.04233", \
  "0.3293,0.297,0.2689,0.2314,0.1868,0.14,0.09685,0.0621", \
  "0.3302,0.3004,0.2766,0.245,0.2054,0.1611,0.1172,0.07867", \
  "0.3285,0.3006,0.2802,0.2545,0.2212,0.181,0.1381,0.09724", \
  "0.9237,0.6016,0.4151,0.2729,0.1698,0.1007,0.05818,0.03266", \
  "0.9115,0.902,0.8804,0.5556,0.3391,0.2003,0.1146,0.06431", \
  "0.923,0.8999,0.9087,0.9234,0.6235,0.3632,0.2073,0.1158", \
  "0.9194,0.8947,0.9039,0.9228,0.9235,0.6304,0.3576,0.1999", \
  "0.9204,0.8949,0.8905,0.9187,0.9205,0.9235,0.6018,0.336", \
  "0.9067,0.8986,0.8876,0.9038,0.9108,0.9223,0.9207,0.5556", \
  "0.9017,0.8961,0.89,0.9003,0.8917,0.9103,0.9141,0.9026", \
  "0.8609,0.8793,0.8882,0.9037,0.884,0.8892,0.9146,0.9205", \
  "0.8086,0.8516,0.881,0.9154,0.8881,0.877,0.8917,0.9235", \
  "0.757,0.8181,0.8666,0.8799,0.8971,0.8776,0.882,0.9084", \
  "0.714,0.7829,0.8479,0.889,0.9139,0.8845,0.8757,0.8937");
        }
        propagated_noise_width_low ("sky130_fd_sc_hd__mux2i_1_propagation") {
          index_1 ("0.1573,0.3933,0.5899,0.7079,0.7473,1.8");
          index_2 ("0.021,0.03421,0.05575,0.09082,0.148,0.2411,0.3928,0.64,1.036,1.439,2");
          index_3 ("0.0005,0.001718,0.003184,0.005902,0.01094,0.02028,0.03759,0.06967");
          values ("0.0241,0.03116,0.04117,0.05883,0.09117,0,0,0", \
  "0.0264,0.03261,0.04116,0.05908,0.09015,0.1484,0,0", \
  "0.02852,0.03461,0.04252,0.0591,0.08947,0.1466,0,0", \
  "0.02968,0.03617,0.04418,0.05989,0.09062,0.1463,0.25,0", \
  "0.02997,0.03693,0.04537,0.06095,0.09108,0.146,0.2489,0", \
  "0.02998,0.03705,0.04582,0.0618,0.09219,0.1466,0.2486,0", \
  "0.02998,0.03708,0.04584,0.06211,0.09294,0.1485,0.2495,0.4348", \
  "0.03006,0.03716,0.04591,0.06225,0.09308,0.149,0.2496,0.4374", \
  "0.03017,0.0368,0.04578,0.06242,0.09295,0.1493,0.2511,0.4362", \
  "0.03005,0.03755,0.04613,0.06266,0.09318,0.1502,0.2507,0.4381", \
  "0.03039,0.03732,0.04654,0.06305,0.09333,0.1493,0.2518,0.4407", \
  "0.02412,0.03127,0.04132,0.05898,0.09177,0.1467,0,0", \
  "0.02636,0.03256,0.04134,0.05955,0.09051,0.1473,0.2485,0", \
  "0.0285,0.03459,0.04253,0.05925,0.08979,0.1464,0.2468,0", \
  "0.02982,0.0362,0.04417,0.06012,0.09051,0.147,0.2485,0", \
  "0.03019,0.03714,0.04553,0.06114,0.09155,0.1462,0.2476,0.4401", \
  "0.03022,0.03736,0.04612,0.0621,0.09229,0.1469,0.2486,0.4367", \
  "0.03022,0.03739,0.04623,0.06255,0.09314,0.1484,0.2498,0.4358", \
  "0.03029,0.03747,0.04633,0.06272,0.09368,0.1496,0.2497,0.4397", \
  "0.03042,0.03719,0.04614,0.06293,0.09362,0.1501,0.2514,0.4384", \
  "0.03033,0.03787,0.04657,0.06315,0.09373,0.1506,0.2514,0.4396", \
  "0.0306,0.03772,0.04692,0.06355,0.0938,0.1497,0.2526,0.4383", \
  "0.02412,0.03139,0.04149,0.05919,0.09169,0.1474,0.2471,0", \
  "0.02631,0.03249,0.0415,0.05962,0.09097,0.1475,0.2472,0", \
  "0.02848,0.03448,0.04251,0.0594,0.08993,0.147,0.25,0", \
  "0.03007,0.03626,0.04415,0.06032,0.09052,0.147,0.249,0.4349", \
  "0.0307,0.03754,0.04576,0.06132,0.09198,0.1467,0.2487,0.4335", \
  "0.03085,0.03802,0.04676,0.06259,0.09263,0.1473,0.2495,0.4357", \
  "0.03086,0.03812,0.0471,0.06348,0.09394,0.1488,0.2509,0.4375", \
  "0.03088,0.03819,0.04724,0.06377,0.09476,0.1506,0.2512,0.4381", \
  "0.03109,0.038,0.04706,0.06402,0.09498,0.152,0.2533,0.4413", \
  "0.03095,0.03858,0.04748,0.06428,0.0952,0.1524,0.2542,0.4422", \
  "0.0312,0.03852,0.04782,0.06468,0.09537,0.1517,0.2563,0.4428", \
  "0.02419,0.03151,0.0416,0.05927,0.09175,0.1481,0.248,0", \
  "0.02658,0.03273,0.04172,0.05988,0.0905,0.1471,0.2491,0.4385", \
  "0.02925,0.03511,0.04308,0.05981,0.09042,0.1472,0.2495,0.4372", \
  "0.03179,0.03771,0.04546,0.06115,0.09197,0.1468,0.249,0.4376", \
  "0.03352,0.04027,0.04848,0.06367,0.09348,0.1486,0.2509,0.438", \
  "0.03442,0.04211,0.05111,0.06716,0.09688,0.1525,0.2529,0.4405", \
  "0.03466,0.04298,0.05288,0.07033,0.1012,0.1573,0.2591,0.4462", \
  "0.0348,0.04323,0.05356,0.07241,0.1822,0.2501,0.3469,0.5282", \
  "0.03491,0.04312,0.05358,0.1183,0.4937,0.5299,0.5955,0.7564", \
  "0.0349,0.04362,0.05398,0.4912,0.869,0.8665,0.8897,1.015", \
  "0.03511,0.04365,0.05437,1.051,1.418,1.382,1.344,1.408", \
  "0.02425,0.03158,0.04165,0.05929,0.0917,0.1475,0.2477,0.4407", \
  "0.02683,0.03298,0.04187,0.05993,0.09011,0.1471,0.2501,0.4375", \
  "0.03001,0.0357,0.04363,0.06024,0.09087,0.1473,0.2493,0.436", \
  "0.03347,0.03921,0.04687,0.06217,0.09264,0.1477,0.2507,0.4377", \
  "0.03689,0.04329,0.05122,0.0664,0.09603,0.1514,0.2523,0.4397", \
  "0.0662,0.05647,0.05629,0.07221,0.1017,0.1571,0.2586,0.4457", \
  "0.1982,0.1752,0.1645,0.1614,0.1747,0.218,0.3125,0.494", \
  "0.4334,0.3947,0.3701,0.3503,0.3463,0.3735,0.4558,0.6307", \
  "0.8251,0.7723,0.7313,0.6885,0.6567,0.6551,0.7104,0.8647", \
  "1.228,1.171,1.119,1.058,1.001,0.9699,0.9948,1.123", \
  "1.792,1.732,1.673,1.592,1.503,1.434,1.415,1.501", \
  "0.03289,0.04289,0.05262,0.06913,0.09951,0.1562,0.2578,0.4464", \
  "0.03656,0.04948,0.06365,0.08074,0.1109,0.166,0.2685,0.4561", \
  "0.04398,0.05693,0.07271,0.09968,0.1315,0.185,0.2854,0.4729", \
  "0.05844,0.07108,0.08665,0.1149,0.1636,0.2215,0.3181,0.5025", \
  "0.08704,0.09731,0.1123,0.1408,0.1903,0.2791,0.3793,0.5568", \
  "0.1433,0.1467,0.1584,0.186,0.235,0.3251,0.4869,0.6564", \
  "0.2573,0.2419,0.2444,0.2658,0.3112,0.4004,0.5627,0.8535", \
  "0.4641,0.4247,0.4091,0.414,0.4447,0.5269,0.6922,0.9991", \
  "0.828,0.7568,0.7123,0.6852,0.6829,0.7439,0.8968,1.2", \
  "1.223,1.128,1.056,0.9826,0.9529,0.9826,1.115,1.408", \
  "1.778,1.663,1.561,1.339,1.35,1.336,1.434,1.704");
        }
        fogline_low_dc_height : 0.7866 ;
        fogline_low_near_depths : "0.004,0.008,0.016,0.032" ;
        fogline_low_near_bump : "0.9212,0.6016,0.4151,0.2729,0.1698,0.1007,0.05818,0.03266,0.9075,0.8994,0.8804,0.5556,0.3391,0.2003,0.1146,0.06431,0.9178,0.8955,0.9056,0.9214,0.6235,0.3632,0.2073,0.1158,0.9194,0.8884,0.899,0.9228,0.9215,0.6304,0.3576,0.1999,0.9204,0.8855,0.8833,0.9137,0.9205,0.9215,0.6018,0.336,0.9067,0.887,0.8774,0.8964,0.9056,0.9223,0.9189,0.5556,0.8904,0.8832,0.8774,0.8902,0.8842,0.9053,0.9141,0.9026,0.845,0.8643,0.8737,0.8913,0.8735,0.8818,0.9099,0.9205,0.785,0.8328,0.8637,0.8977,0.8745,0.8666,0.8848,0.9192,0.7261,0.7953,0.8438,0.8799,0.8799,0.8649,0.8731,0.9026,0.6789,0.7554,0.8188,0.889,0.8907,0.8684,0.8644,0.8861,0.9161,0.6016,0.4151,0.2729,0.1698,0.1007,0.05818,0.03266,0.8995,0.8941,0.8804,0.5556,0.3391,0.2003,0.1146,0.06431,0.907,0.8867,0.8991,0.9173,0.6235,0.3632,0.2073,0.1158,0.911,0.8754,0.8891,0.9195,0.9174,0.6304,0.3576,0.1999,0.9103,0.8662,0.8687,0.9035,0.9171,0.9176,0.6018,0.336,0.8952,0.8621,0.8561,0.8814,0.8953,0.919,0.9153,0.5556,0.8636,0.8537,0.8503,0.8691,0.8689,0.8953,0.9141,0.9026,0.8051,0.829,0.8419,0.865,0.8519,0.8669,0.9005,0.9205,0.7256,0.7888,0.8264,0.8657,0.8463,0.8455,0.8709,0.9104,0.6559,0.7411,0.8005,0.8601,0.847,0.8389,0.8551,0.8911,0.6056,0.6909,0.7681,0.8514,0.8484,0.8371,0.8417,0.8711,0.9058,0.6016,0.4151,0.2729,0.1698,0.1007,0.05818,0.03266,0.8829,0.8832,0.8804,0.5556,0.3391,0.2003,0.1146,0.06431,0.884,0.8687,0.8861,0.9092,0.6235,0.3632,0.2073,0.1158,0.8751,0.8483,0.8687,0.906,0.9091,0.6304,0.3576,0.1999,0.8637,0.8253,0.838,0.8825,0.9035,0.9097,0.6018,0.336,0.8355,0.8063,0.8111,0.8502,0.8741,0.9059,0.9081,0.5556,0.7821,0.7812,0.7897,0.824,0.8374,0.875,0.9111,0.9026,0.6881,0.7355,0.765,0.8058,0.8065,0.8365,0.8815,0.9174,0.5853,0.6698,0.7296,0.7922,0.7853,0.8018,0.8426,0.893,0.5111,0.6055,0.6876,0.776,0.7752,0.7848,0.8186,0.8681,0.4607,0.5464,0.6394,0.7542,0.7647,0.7714,0.7955,0.8412,0.8845,0.6016,0.4151,0.2729,0.1698,0.1007,0.05818,0.03266,0.8482,0.8607,0.8804,0.5556,0.3391,0.2003,0.1146,0.06431,0.8323,0.8312,0.8598,0.8926,0.6235,0.3632,0.2073,0.1158,0.794,0.7904,0.8263,0.8782,0.8924,0.6304,0.3576,0.1999,0.7487,0.7386,0.7732,0.8388,0.8756,0.8937,0.6018,0.336,0.677,0.6852,0.7164,0.7839,0.8305,0.8793,0.8935,0.5556,0.5721,0.6189,0.6597,0.7277,0.7715,0.8335,0.8864,0.9026,0.4405,0.5279,0.5936,0.6745,0.7116,0.7739,0.8429,0.895,0.3532,0.4213,0.512,0.6196,0.6561,0.7118,0.7848,0.8579,0.3272,0.3606,0.4441,0.5731,0.6191,0.6726,0.7438,0.8217,0.3105,0.3205,0.3779,0.5198,0.5787,0.6344,0.7007,0.7805" ;
        fogline_low_near_width : "0.03289,0.04289,0.05262,0.06913,0.09951,0.1562,0.2578,0.4464,0.03654,0.04945,0.06365,0.08074,0.1109,0.166,0.2685,0.4561,0.0439,0.05687,0.07266,0.09962,0.1315,0.185,0.2854,0.4729,0.05844,0.07093,0.08652,0.1149,0.1635,0.2215,0.3181,0.5025,0.08704,0.097,0.1121,0.1406,0.1903,0.2788,0.3793,0.5568,0.1433,0.1459,0.1578,0.1855,0.2346,0.3251,0.4864,0.6564,0.2543,0.2399,0.2431,0.2648,0.3104,0.3995,0.5627,0.8535,0.4597,0.4208,0.4061,0.4115,0.4432,0.5256,0.6907,0.9991,0.8235,0.7509,0.7064,0.6811,0.6794,0.7415,0.8944,1.198,1.221,1.122,1.05,0.9826,0.9482,0.9786,1.112,1.405,1.778,1.659,1.557,1.339,1.347,1.33,1.429,1.7,0.03288,0.04289,0.05262,0.06913,0.09951,0.1562,0.2578,0.4464,0.03651,0.04939,0.06365,0.08074,0.1109,0.166,0.2685,0.4561,0.04373,0.05675,0.07255,0.09949,0.1315,0.185,0.2854,0.4729,0.05826,0.07062,0.08627,0.1148,0.1633,0.2215,0.3181,0.5025,0.08648,0.0964,0.1115,0.1401,0.1901,0.2783,0.3793,0.5568,0.1419,0.1444,0.1567,0.1845,0.2337,0.3246,0.4855,0.6564,0.2486,0.2364,0.2406,0.263,0.3089,0.398,0.5627,0.8535,0.452,0.4141,0.4006,0.4073,0.4403,0.5231,0.6878,0.9991,0.8186,0.7411,0.6961,0.6715,0.6738,0.7372,0.8898,1.193,1.221,1.114,1.037,0.9763,0.9383,0.9721,1.106,1.399,1.781,1.656,1.544,1.433,1.336,1.32,1.421,1.692,0.03287,0.04289,0.05262,0.06913,0.09951,0.1562,0.2578,0.4464,0.03644,0.04926,0.06365,0.08074,0.1109,0.166,0.2685,0.4561,0.04341,0.05651,0.07232,0.09924,0.1315,0.185,0.2854,0.4729,0.05759,0.07002,0.08574,0.1144,0.1628,0.2215,0.3181,0.5025,0.08452,0.09525,0.1104,0.1392,0.1892,0.2773,0.3793,0.5568,0.1373,0.1419,0.1547,0.1827,0.2321,0.3228,0.4836,0.6564,0.2407,0.2316,0.2368,0.2595,0.306,0.3952,0.5618,0.8535,0.4464,0.407,0.3934,0.4005,0.4352,0.5185,0.6822,0.9882,0.8203,0.7366,0.686,0.6584,0.6649,0.7295,0.8819,1.184,1.23,1.119,1.029,0.9575,0.9252,0.9613,1.095,1.386,1.797,1.671,1.545,1.41,1.318,1.305,1.406,1.676,0.03284,0.04289,0.05262,0.06913,0.09951,0.1562,0.2578,0.4464,0.03628,0.04899,0.06365,0.08074,0.1109,0.166,0.2685,0.4561,0.04283,0.05601,0.0718,0.09872,0.1315,0.185,0.2854,0.4729,0.05637,0.06888,0.08465,0.1134,0.1618,0.2215,0.3181,0.5025,0.08161,0.09311,0.1083,0.1372,0.1875,0.2755,0.3793,0.5568,0.1323,0.1382,0.1511,0.1791,0.2289,0.3196,0.48,0.6564,0.2366,0.2269,0.2314,0.2536,0.3003,0.3898,0.5553,0.8535,0.4553,0.4078,0.3887,0.392,0.4264,0.5096,0.6728,0.9773,0.8394,0.7662,0.6953,0.6511,0.6539,0.7163,0.8677,1.167,1.226,1.168,1.066,0.9589,0.916,0.9456,1.076,1.365,1.768,1.73,1.63,1.437,1.32,1.291,1.383,1.648" ;
        fogline_low_curve_height : "1.74,1.8,1.8,1.8,1.8,1.8,1.8,1.8,1.305,1.552,1.8,1.8,1.8,1.8,1.8,1.8,1.078,1.228,1.401,1.705,1.8,1.8,1.8,1.8,0.9516,1.043,1.151,1.344,1.66,1.8,1.8,1.8,0.8782,0.9348,1.002,1.124,1.324,1.676,1.8,1.8,0.8347,0.8701,0.9123,0.9897,1.115,1.34,1.731,1.8,0.8085,0.831,0.858,0.9076,0.9854,1.127,1.379,1.8,0.7926,0.8073,0.8248,0.8572,0.9054,0.9936,1.153,1.437,0.7831,0.7929,0.8048,0.8267,0.8567,0.9118,1.013,1.194,0.7787,0.7864,0.7957,0.8129,0.8345,0.8745,0.9478,1.081,0.7756,0.7818,0.7892,0.8029,0.8186,0.8476,0.9008,0.9982" ;
        fogline_low_endpoint_height : "1.738,1.8,1.8,1.8,1.8,1.8,1.8,1.8,1.303,1.55,1.8,1.8,1.8,1.8,1.8,1.8,1.076,1.226,1.399,1.703,1.8,1.8,1.8,1.8,0.9456,1.041,1.149,1.338,1.658,1.8,1.8,1.8,0.8722,0.9328,0.9999,1.122,1.318,1.674,1.8,1.8,0.8287,0.8681,0.9103,0.9877,1.113,1.334,1.729,1.8,0.8065,0.829,0.856,0.9056,0.9834,1.125,1.365,1.8,0.7906,0.8053,0.8228,0.8552,0.9034,0.9916,1.151,1.423,0.7811,0.7909,0.8028,0.8247,0.8547,0.9098,1.011,1.192,0.7767,0.7844,0.7937,0.8069,0.8326,0.8725,0.9458,1.079,0.7736,0.7798,0.7872,0.7969,0.8166,0.8456,0.8988,0.9962" ;
        fogline_low_endpoint_bump : "0.9237,0.6016,0.4151,0.2729,0.1698,0.1007,0.05818,0.03266,0.9115,0.902,0.8804,0.5556,0.3391,0.2003,0.1146,0.06431,0.923,0.8999,0.9087,0.9234,0.6235,0.3632,0.2073,0.1158,0.9194,0.8947,0.9039,0.9228,0.9235,0.6304,0.3576,0.1999,0.9204,0.8949,0.8905,0.9187,0.9205,0.9235,0.6018,0.336,0.9067,0.8986,0.8876,0.9038,0.9108,0.9223,0.9207,0.5556,0.9017,0.8961,0.89,0.9003,0.8917,0.9103,0.9141,0.9026,0.8609,0.8793,0.8882,0.9037,0.884,0.8892,0.9146,0.9205,0.8086,0.8516,0.881,0.9154,0.8881,0.877,0.8917,0.9235,0.757,0.8181,0.8666,0.8799,0.8971,0.8776,0.882,0.9084,0.714,0.7829,0.8479,0.889,0.9139,0.8845,0.8757,0.8937" ;
        fogline_low_endpoint_width : "0.03289,0.04289,0.05262,0.06913,0.09951,0.1562,0.2578,0.4464,0.03656,0.04948,0.06365,0.08074,0.1109,0.166,0.2685,0.4561,0.04398,0.05693,0.07271,0.09968,0.1315,0.185,0.2854,0.4729,0.05844,0.07108,0.08665,0.1149,0.1636,0.2215,0.3181,0.5025,0.08704,0.09731,0.1123,0.1408,0.1903,0.2791,0.3793,0.5568,0.1433,0.1467,0.1584,0.186,0.235,0.3251,0.4869,0.6564,0.2573,0.2419,0.2444,0.2658,0.3112,0.4004,0.5627,0.8535,0.4641,0.4247,0.4091,0.414,0.4447,0.5269,0.6922,0.9991,0.828,0.7568,0.7123,0.6852,0.6829,0.7439,0.8968,1.2,1.223,1.128,1.056,0.9826,0.9529,0.9826,1.115,1.408,1.778,1.663,1.561,1.339,1.35,1.336,1.434,1.704" ;
      }
    }
  }
  define (fogline_low_near_depths, timing, string);
  define (fogline_low_near_bump, timing, string);
  define (fogline_low_near_width, timing, string);
  define (fogline_low_curve_height, timing, string);
  define (fogline_low_endpoint_height, timing, string);
  define (fogline_low_endpoint_bump, timing, string);
  define (fogline_low_endpoint_width, timing, string);
  define (fogline_high_near_depths, timing, string);
  define (fogline_high_near_bump, timing, string);
  define (fogline_high_near_width, timing, string);
  define (fogline_high_curve_height, timing, string);
  define (fogline_high_endpoint_height, timing, string);
  define (fogline_high_endpoint_bump, timing, string);
  define (fogline_high_endpoint_width, timing, string);
}
