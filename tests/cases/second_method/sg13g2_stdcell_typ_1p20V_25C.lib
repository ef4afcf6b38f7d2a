/* ----------------------------------------------------------------------
 *  sg13g2_stdcell_typ_1p20V_25C.lib   inverter corner for second_method
 * ----------------------------------------------------------------------
 */

library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;

  power_lut_template (energy_sg13g2_inv_8_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 2.5074");
    index_2 ("0.001, 0.312, 2.4");
  }

  cell (sg13g2_inv_8) {
    area : 18.144;
    cell_leakage_power : 377.0034;
    leakage_power () {
      when : "!A";
      value : 321.2592;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 432.7476;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.02450417;
      rise_capacitance : 0.02444692;
      fall_capacitance : 0.02450417;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      max_capacitance : 2.4;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_sg13g2_inv_8_3x3) {
          index_1 ("0.0186, 0.174, 2.5074");
          index_2 ("0.001, 0.312, 2.4");
          values ( \
            "0.02585001, 0.03021973, 0.03219222", \
            "0.02976449, 0.02906038, 0.02990987", \
            "0.1113049, 0.0713969, 0.04297545" \
          );
        }
        fall_power (energy_sg13g2_inv_8_3x3) {
          index_1 ("0.0186, 0.174, 2.5074");
          index_2 ("0.001, 0.312, 2.4");
          values ( \
            "-0.01224103, -0.006210781, -0.007476581", \
            "-0.008361338, -0.008166331, -0.006421664", \
            "0.07286194, 0.03189997, 0.004902891" \
          );
        }
      }
    }
  }

}
