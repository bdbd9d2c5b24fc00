corner = ["typ_1p20V_27C", "slow_1p08V_125C"]
