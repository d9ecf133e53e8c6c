# JUJAM measurements
