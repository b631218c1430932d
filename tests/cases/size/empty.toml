kind = "analog"
