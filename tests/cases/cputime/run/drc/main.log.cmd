cd drc && klayout -b -r main.drc
