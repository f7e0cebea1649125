* ladder: behavioural taps as fractions of vdd
.subckt ladder v1 v2 v3 v4 v5 m12 m23 m34 m45 mid vdd vss
e1 v1 vss vdd vss {0.25/0.7}
e2 v2 vss vdd vss {0.30/0.7}
e3 v3 vss vdd vss {0.35/0.7}
e4 v4 vss vdd vss {0.40/0.7}
e5 v5 vss vdd vss {0.45/0.7}
e12 m12 vss vdd vss {0.275/0.7}
e23 m23 vss vdd vss {0.325/0.7}
e34 m34 vss vdd vss {0.375/0.7}
e45 m45 vss vdd vss {0.425/0.7}
emid mid vss vdd vss 0.5
.ends ladder
