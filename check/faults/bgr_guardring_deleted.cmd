make -s bgr-ring
