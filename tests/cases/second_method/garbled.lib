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

  lu_table_template (delay_sg13g2_inv_8_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 2.5074");
    index_2 ("0.001, 0.312, 2.4");
  }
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
      direction : output
      function : "!(A)
