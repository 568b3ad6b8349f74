[ports]
event_n = "VDDL"
