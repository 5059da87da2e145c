make -s bgr-layout
