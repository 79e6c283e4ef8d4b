* deck naming a library section that is not there
.lib devices.lib fast
.end
