# OTA of the CDS column stage, a small specification for the datasheet tests
block: cds_column
cell: ota
kit: ihp-sg13g2
devices:
  nmos: sg13_lv_nmos
  pmos: sg13_lv_pmos

supply:
  nominal_v: 1.2
  min_v: 1.08
  max_v: 1.32
temperature:
  min_c: -40
  max_c: 85

corners:
  - {name: tt, section: mos_tt, vdd: 1.2, temp: 27}
  - {name: ss, section: mos_ss, vdd: 1.08, temp: 85}
  - {name: ff, section: mos_ff, vdd: 1.32, temp: -40}
  - {name: ss_cold, section: mos_ss, vdd: 1.08, temp: -40}

stage:
  load_pf: 1.0
  sampling_pf: 1.0
  feedback_pf: 1.0
  ibias_ua: 10
  vicm_v: 0.65
  vocm: half_supply
  swing_vpp: 1.0

limits:
  dc_gain_db: {min: 52}
  ugf_mhz: {min: 50}
  phase_margin_deg: {min: 60}
  cmfb_phase_margin_deg: {min: 45}
  offset_sigma_mv: {max: 2}
  supply_current_ua: {max: 300}

stretch:
  cmrr_db: {min: 60}
  psrr_db: {min: 60}
  cds_output_noise_uv: {max: 200}
  output_swing_vpp: {min: 1.0}

targets:
  dc_gain_db: 55
  ugf_mhz: 60
  ugf_margin: 1.2
  offset_sigma_mv: 1.5
  supply_current_ua: 200
  folding_pole_ratio: 3
  feedback_factor_min: 0.45
  cmfb_refresh_error_mv: 1.0
  switch_rc_ns: 10
