[ports]
event_hi = "VPWR"
