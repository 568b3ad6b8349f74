[ports]
event_in = "VDDL"
event_n = "VDDL"
