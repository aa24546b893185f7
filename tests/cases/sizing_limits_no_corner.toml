# limits without corners
kind = "analog"
kit = "sky130"
