[ports]
event_in = "VDDL"
event_hi = "VDDL"
