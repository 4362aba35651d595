* time step of the whole-channel transients, in points a lo period
.param lo_points=14
.csparam lo_points={lo_points}
