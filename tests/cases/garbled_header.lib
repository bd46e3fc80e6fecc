library (garbled) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA" (
  leakage_power_unit : "1pW";
}
